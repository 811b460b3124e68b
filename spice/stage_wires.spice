* stage wiring estimate
* Summing nodes cross the capacitor arrays to the core.
cwsp SP VSS 60f
cwsn SN VSS 60f
cwbp BP VSS 40f
cwbn BN VSS 40f
cwop OUTP VSS 40f
cwon OUTN VSS 40f
