* Menvig column periphery
.subckt column BL BLB PRE_N WEN SAE D Q VDD VSS

xpre BL BLB PRE_N VDD precharge
xwd BL BLB D WEN VDD VSS write_driver
xsa BL BLB SAE sa_out sa_outb VDD VSS sense_amp

* sense amplifier to latch, about 5 um of Metal1 each
csa_out sa_out VSS 0.75f
csa_outb sa_outb VSS 0.75f

xlat sa_outb sa_out Q VDD VSS out_latch

.ends column
