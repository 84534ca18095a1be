* ----------------------------------------------------------------------------
* cdac_array.sp   CDAC unit capacitors, both sides
* ----------------------------------------------------------------------------

* Every group is k units of 1.15u square cap_cmim, written with m=k until the
* drawn common-centroid array replaces this netlist. PLUS, the upper plate,
* goes to the top plate because the lower plate shields it from the substrate
* and the lower plate's larger parasitic is then driven by the switches.
.subckt cdac_array top_p top_n
+ ps pu1 pu2 pu3 pu4 pu5 pu6 pu7 pr pb4 pb3 pb2 pb1 pb0 pd ns nu1 nu2 nu3 nu4
+ nu5 nu6 nu7 nr nb4 nb3 nb2 nb1 nb0 nd vss

* ---- positive side ---------------------------------------------------------
XCPS     top_p ps   cap_cmim w=1.15u l=1.15u m=224
XCPU1    top_p pu1  cap_cmim w=1.15u l=1.15u m=32
XCPU2    top_p pu2  cap_cmim w=1.15u l=1.15u m=32
XCPU3    top_p pu3  cap_cmim w=1.15u l=1.15u m=32
XCPU4    top_p pu4  cap_cmim w=1.15u l=1.15u m=32
XCPU5    top_p pu5  cap_cmim w=1.15u l=1.15u m=32
XCPU6    top_p pu6  cap_cmim w=1.15u l=1.15u m=32
XCPU7    top_p pu7  cap_cmim w=1.15u l=1.15u m=32
XCPR     top_p pr   cap_cmim w=1.15u l=1.15u m=32
XCPB4    top_p pb4  cap_cmim w=1.15u l=1.15u m=16
XCPB3    top_p pb3  cap_cmim w=1.15u l=1.15u m=8
XCPB2    top_p pb2  cap_cmim w=1.15u l=1.15u m=4
XCPB1    top_p pb1  cap_cmim w=1.15u l=1.15u m=2
XCPB0    top_p pb0  cap_cmim w=1.15u l=1.15u m=1
XCPD     top_p pd   cap_cmim w=1.15u l=1.15u m=1

* ---- negative side ---------------------------------------------------------
XCNS     top_n ns   cap_cmim w=1.15u l=1.15u m=224
XCNU1    top_n nu1  cap_cmim w=1.15u l=1.15u m=32
XCNU2    top_n nu2  cap_cmim w=1.15u l=1.15u m=32
XCNU3    top_n nu3  cap_cmim w=1.15u l=1.15u m=32
XCNU4    top_n nu4  cap_cmim w=1.15u l=1.15u m=32
XCNU5    top_n nu5  cap_cmim w=1.15u l=1.15u m=32
XCNU6    top_n nu6  cap_cmim w=1.15u l=1.15u m=32
XCNU7    top_n nu7  cap_cmim w=1.15u l=1.15u m=32
XCNR     top_n nr   cap_cmim w=1.15u l=1.15u m=32
XCNB4    top_n nb4  cap_cmim w=1.15u l=1.15u m=16
XCNB3    top_n nb3  cap_cmim w=1.15u l=1.15u m=8
XCNB2    top_n nb2  cap_cmim w=1.15u l=1.15u m=4
XCNB1    top_n nb1  cap_cmim w=1.15u l=1.15u m=2
XCNB0    top_n nb0  cap_cmim w=1.15u l=1.15u m=1
XCND     top_n nd   cap_cmim w=1.15u l=1.15u m=1

.ends cdac_array
