.subckt wetmark VDD VSS IREF PD VSEL0 VSEL1
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7
+ BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7
+ TICK0 TICK1 TICK2 TICK3 TICK4 TICK5 TICK6 TICK7

* SHARED BIAS AND THRESHOLDS
* The IREF pin is the NB net, so the reference current flows straight into the diode.
xbias VDD VSS PD IREF bias
xladder VDD VSS PD VSEL0 VSEL1 VL VH VRES ladder

* BIAS AND THRESHOLD ROUTES
* Each net runs along the eight pairs, about 400 um on Metal2 at 0.1 fF/um.
xwire_nb IREF VSS cparasitic c=40f
xwire_vl VL VSS cparasitic c=40f
xwire_vh VH VSS cparasitic c=40f
xwire_vres VRES VSS cparasitic c=40f

* PAIRS
xpair0 VDD VSS EN0 IREF VL VL VH VH VRES BIT0 TICK0 pair
xpair1 VDD VSS EN1 IREF VL VL VH VH VRES BIT1 TICK1 pair
xpair2 VDD VSS EN2 IREF VL VL VH VH VRES BIT2 TICK2 pair
xpair3 VDD VSS EN3 IREF VL VL VH VH VRES BIT3 TICK3 pair
xpair4 VDD VSS EN4 IREF VL VL VH VH VRES BIT4 TICK4 pair
xpair5 VDD VSS EN5 IREF VL VL VH VH VRES BIT5 TICK5 pair
xpair6 VDD VSS EN6 IREF VL VL VH VH VRES BIT6 TICK6 pair
xpair7 VDD VSS EN7 IREF VL VL VH VH VRES BIT7 TICK7 pair
.ends wetmark
