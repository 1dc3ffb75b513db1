* row_decoder: 2+2 predecode, a NAND3 and a driver for every SL and WL
* Typed out by spice/row_decoder.py; edit that script, not this file.

.subckt row_decoder A0 A1 A2 A3 SEL_EN WL_EN
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD VSS

* address complements
xa0_inv A0 a0_n VDD VSS inv
xa1_inv A1 a1_n VDD VSS inv
xa2_inv A2 a2_n VDD VSS inv
xa3_inv A3 a3_n VDD VSS inv

* low predecode from A1:A0
xlow0 a0_n a1_n low0_n VDD VSS nand2
xlow0_inv low0_n low0 VDD VSS inv
xlow1 A0 a1_n low1_n VDD VSS nand2
xlow1_inv low1_n low1 VDD VSS inv
xlow2 a0_n A1 low2_n VDD VSS nand2
xlow2_inv low2_n low2 VDD VSS inv
xlow3 A0 A1 low3_n VDD VSS nand2
xlow3_inv low3_n low3 VDD VSS inv

* high predecode from A3:A2
xhigh0 a2_n a3_n high0_n VDD VSS nand2
xhigh0_inv high0_n high0 VDD VSS inv
xhigh1 A2 a3_n high1_n VDD VSS nand2
xhigh1_inv high1_n high1 VDD VSS inv
xhigh2 a2_n A3 high2_n VDD VSS nand2
xhigh2_inv high2_n high2 VDD VSS inv
xhigh3 A2 A3 high3_n VDD VSS nand2
xhigh3_inv high3_n high3 VDD VSS inv

* predecode and enable lines run 40 um along the rows at about 0.15 fF/um,
* and their 18 ohm is too small to matter
clow0 low0 VSS 6f
clow1 low1 VSS 6f
clow2 low2 VSS 6f
clow3 low3 VSS 6f
chigh0 high0 VSS 6f
chigh1 high1 VSS 6f
chigh2 high2 VSS 6f
chigh3 high3 VSS 6f
csel_en SEL_EN VSS 6f
cwl_en WL_EN VSS 6f

* row gates and drivers
* SEL_EN arrives with the address, so the old row's SL can pulse for about
* 0.2 ns while the predecode settles. WL_EN comes a phase later and cannot.
xsl0_nand low0 high0 SEL_EN sl0_n VDD VSS nand3
xsl0 sl0_n SL0 VDD VSS sl_driver
xwl0_nand low0 high0 WL_EN wl0_n VDD VSS nand3
xwl0 wl0_n WL0 VDD VSS wl_driver

xsl1_nand low1 high0 SEL_EN sl1_n VDD VSS nand3
xsl1 sl1_n SL1 VDD VSS sl_driver
xwl1_nand low1 high0 WL_EN wl1_n VDD VSS nand3
xwl1 wl1_n WL1 VDD VSS wl_driver

xsl2_nand low2 high0 SEL_EN sl2_n VDD VSS nand3
xsl2 sl2_n SL2 VDD VSS sl_driver
xwl2_nand low2 high0 WL_EN wl2_n VDD VSS nand3
xwl2 wl2_n WL2 VDD VSS wl_driver

xsl3_nand low3 high0 SEL_EN sl3_n VDD VSS nand3
xsl3 sl3_n SL3 VDD VSS sl_driver
xwl3_nand low3 high0 WL_EN wl3_n VDD VSS nand3
xwl3 wl3_n WL3 VDD VSS wl_driver

xsl4_nand low0 high1 SEL_EN sl4_n VDD VSS nand3
xsl4 sl4_n SL4 VDD VSS sl_driver
xwl4_nand low0 high1 WL_EN wl4_n VDD VSS nand3
xwl4 wl4_n WL4 VDD VSS wl_driver

xsl5_nand low1 high1 SEL_EN sl5_n VDD VSS nand3
xsl5 sl5_n SL5 VDD VSS sl_driver
xwl5_nand low1 high1 WL_EN wl5_n VDD VSS nand3
xwl5 wl5_n WL5 VDD VSS wl_driver

xsl6_nand low2 high1 SEL_EN sl6_n VDD VSS nand3
xsl6 sl6_n SL6 VDD VSS sl_driver
xwl6_nand low2 high1 WL_EN wl6_n VDD VSS nand3
xwl6 wl6_n WL6 VDD VSS wl_driver

xsl7_nand low3 high1 SEL_EN sl7_n VDD VSS nand3
xsl7 sl7_n SL7 VDD VSS sl_driver
xwl7_nand low3 high1 WL_EN wl7_n VDD VSS nand3
xwl7 wl7_n WL7 VDD VSS wl_driver

xsl8_nand low0 high2 SEL_EN sl8_n VDD VSS nand3
xsl8 sl8_n SL8 VDD VSS sl_driver
xwl8_nand low0 high2 WL_EN wl8_n VDD VSS nand3
xwl8 wl8_n WL8 VDD VSS wl_driver

xsl9_nand low1 high2 SEL_EN sl9_n VDD VSS nand3
xsl9 sl9_n SL9 VDD VSS sl_driver
xwl9_nand low1 high2 WL_EN wl9_n VDD VSS nand3
xwl9 wl9_n WL9 VDD VSS wl_driver

xsl10_nand low2 high2 SEL_EN sl10_n VDD VSS nand3
xsl10 sl10_n SL10 VDD VSS sl_driver
xwl10_nand low2 high2 WL_EN wl10_n VDD VSS nand3
xwl10 wl10_n WL10 VDD VSS wl_driver

xsl11_nand low3 high2 SEL_EN sl11_n VDD VSS nand3
xsl11 sl11_n SL11 VDD VSS sl_driver
xwl11_nand low3 high2 WL_EN wl11_n VDD VSS nand3
xwl11 wl11_n WL11 VDD VSS wl_driver

xsl12_nand low0 high3 SEL_EN sl12_n VDD VSS nand3
xsl12 sl12_n SL12 VDD VSS sl_driver
xwl12_nand low0 high3 WL_EN wl12_n VDD VSS nand3
xwl12 wl12_n WL12 VDD VSS wl_driver

xsl13_nand low1 high3 SEL_EN sl13_n VDD VSS nand3
xsl13 sl13_n SL13 VDD VSS sl_driver
xwl13_nand low1 high3 WL_EN wl13_n VDD VSS nand3
xwl13 wl13_n WL13 VDD VSS wl_driver

xsl14_nand low2 high3 SEL_EN sl14_n VDD VSS nand3
xsl14 sl14_n SL14 VDD VSS sl_driver
xwl14_nand low2 high3 WL_EN wl14_n VDD VSS nand3
xwl14 wl14_n WL14 VDD VSS wl_driver

xsl15_nand low3 high3 SEL_EN sl15_n VDD VSS nand3
xsl15 sl15_n SL15 VDD VSS sl_driver
xwl15_nand low3 high3 WL_EN wl15_n VDD VSS nand3
xwl15 wl15_n WL15 VDD VSS wl_driver

.ends row_decoder
