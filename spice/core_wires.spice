* core wiring estimate
* Summing nodes run from the input pair to the enhancer pair and the stage's capacitors.
cwsp SP VSS 40f
cwsn SN VSS 40f
cwop OUTP VSS 30f
cwon OUTN VSS 30f
cwcmc CMC VSS 10f
