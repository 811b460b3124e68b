deck title
.subckt core A B
xota A B N ota
.ends core
.subckt keep A B
r1 A B 1k
.ends keep
.control
save v(xcore.xota.fp) v(OUTP)
.endc
.end
