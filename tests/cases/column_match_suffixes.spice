* BL 10 fF and BLB 10.5 fF written with SPICE suffixes, upper and lower case, and a flat netlist
C1 BL VSS 4f
C2 BL VDD 0.006p
C3 BLB VSS 10500a
C4 XSENSE_SN VSS 2fF
C5 XSENSE_SNB VSS 2.1F
C6 BL VSS 0
