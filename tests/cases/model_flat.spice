* core, extracted
.subckt core A B
X0 xota_fp A B B sky130_fd_pr__nfet_01v8 w=1 l=1
C0 A xota_fp 1f
.ends
