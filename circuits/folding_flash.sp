* ---------------------------------------------------------------------------
* folding_flash.sp  sign detector and seven dual-sampler comparators
* ---------------------------------------------------------------------------
.subckt folding_flash vinp vinn boot_p boot_n trk_b trk_e prep sclk
+ t3 t5 t7 t8 t9 t11 t13 t15 t16 t17 t19 t21 t23 t25 t27 t29
+ sign sign_b sign_ready therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ outb1 outb2 outb3 outb4 outb5 outb6 outb7 ready1 ready2 ready3 ready4 ready5 ready6 ready7
+ VDD VSS

* The held decision fires the flash (sign as SEL_H, sign_b as SEL_L) and
* drives S and SIGN.
XSIGN vinp vinn boot_p boot_n trk_b trk_e prep t16 t8 sclk prep sign_raw sign_raw_b sign_raw_ready
+ sign sign_b sign_ready VDD VSS sign_comparator
CW_SEL_H sign   VSS 60f
CW_SEL_L sign_b VSS 60f

XF1 vinp vinn boot_p boot_n trk_b trk_e prep t17 t15 t15 t17 t8 sign sign_b prep therm1 outb1 ready1 VDD VSS flash_comparator
XF2 vinp vinn boot_p boot_n trk_b trk_e prep t19 t13 t13 t19 t8 sign sign_b prep therm2 outb2 ready2 VDD VSS flash_comparator
XF3 vinp vinn boot_p boot_n trk_b trk_e prep t21 t11 t11 t21 t8 sign sign_b prep therm3 outb3 ready3 VDD VSS flash_comparator
XF4 vinp vinn boot_p boot_n trk_b trk_e prep t23 t9 t9 t23 t8 sign sign_b prep therm4 outb4 ready4 VDD VSS flash_comparator
XF5 vinp vinn boot_p boot_n trk_b trk_e prep t25 t7 t7 t25 t8 sign sign_b prep therm5 outb5 ready5 VDD VSS flash_comparator
XF6 vinp vinn boot_p boot_n trk_b trk_e prep t27 t5 t5 t27 t8 sign sign_b prep therm6 outb6 ready6 VDD VSS flash_comparator
XF7 vinp vinn boot_p boot_n trk_b trk_e prep t29 t3 t3 t29 t8 sign sign_b prep therm7 outb7 ready7 VDD VSS flash_comparator

.ends folding_flash
