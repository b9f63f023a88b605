* pad_esd
.subckt pad_esd pad vdd vss
xdp vdd pad vss diodevdd_2kv  $ about 22 fF reverse biased at the 100 mV common mode
xdn vdd pad vss diodevss_2kv  $ about 32 fF
xc pad vss cap_cmim w=8.4u l=8.35u  $ trims the pad to 200 fF at tt

* estimated pad metal, 80 um pad on TopMetal2 with its route to the diodes
cpad pad vss 40f
.ends pad_esd
