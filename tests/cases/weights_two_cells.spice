* array of exact units with known wiring
.subckt cdac_array top_p top_n ps pu1 pu2 pu3 pu4 pu5 pu6 pu7 pr pb4 pb3 pb2 pb1 pb0 pd ns nu1 nu2 nu3 nu4 nu5 nu6 nu7 nr nb4 nb3 nb2 nb1 nb0 nd vss
X0 top_p ps cap_cmim w=1.15u l=1.15u m=224
X1 top_p pu1 cap_cmim w=1.15u l=1.15u m=32
X2 top_p pu2 cap_cmim w=1.15u l=1.15u m=32
X3 top_p pu3 cap_cmim w=1.15u l=1.15u m=32
X4 top_p pu4 cap_cmim w=1.15u l=1.15u m=32
X5 top_p pu5 cap_cmim w=1.15u l=1.15u m=32
X6 top_p pu6 cap_cmim w=1.15u l=1.15u m=32
X7 top_p pu7 cap_cmim w=1.15u l=1.15u m=32
X8 top_p pr cap_cmim w=1.15u l=1.15u m=32
X9 top_p pb4 cap_cmim w=1.15u l=1.15u m=16
X10 top_p pb3 cap_cmim w=1.15u l=1.15u m=8
X11 top_p pb2 cap_cmim w=1.15u l=1.15u m=4
X12 top_p pb1 cap_cmim w=1.15u l=1.15u m=2
X13 top_p pb0 cap_cmim w=1.15u l=1.15u m=1
X14 top_p pd cap_cmim w=1.15u l=1.15u m=1
X15 top_n ns cap_cmim w=1.15u l=1.15u m=224
X16 top_n nu1 cap_cmim w=1.15u l=1.15u m=32
X17 top_n nu2 cap_cmim w=1.15u l=1.15u m=32
X18 top_n nu3 cap_cmim w=1.15u l=1.15u m=32
X19 top_n nu4 cap_cmim w=1.15u l=1.15u m=32
X20 top_n nu5 cap_cmim w=1.15u l=1.15u m=32
X21 top_n nu6 cap_cmim w=1.15u l=1.15u m=32
X22 top_n nu7 cap_cmim w=1.15u l=1.15u m=32
X23 top_n nr cap_cmim w=1.15u l=1.15u m=32
X24 top_n nb4 cap_cmim w=1.15u l=1.15u m=16
X25 top_n nb3 cap_cmim w=1.15u l=1.15u m=8
X26 top_n nb2 cap_cmim w=1.15u l=1.15u m=4
X27 top_n nb1 cap_cmim w=1.15u l=1.15u m=2
X28 top_n nb0 cap_cmim w=1.15u l=1.15u m=1
X29 top_n nd cap_cmim w=1.15u l=1.15u m=1
Cw1 top_p ps 4.336f
Cw2 top_p vss 50f
Cw3 vss top_p 10f
Cw4 top_n 0 30f
Cw5 top_p top_n 5f
Cw6 ps ns 100f
Cw7 top_n nu1 1.084f
.ends cdac_array

* a comparator whose input devices also face top_p and top_n
.subckt sar_comparator top_p top_n clk en outp outn ready ibias VDD VSS
CIN_P top_p 0 200f
CIN_N top_n VSS 200f
XC1 pbias VDD cap_cmim w=36u l=36u
.ends sar_comparator
