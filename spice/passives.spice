* Lumped coils and baluns of huerta-pa

* The kit has no inductor model for ngspice, so each winding is an inductor with the series
* resistance that gives a Q of 10 at 2.45 GHz. Coupling factors are those of stacked on-chip windings.
.param q_per_henry = {2*3.14159265*2.45e9/10}

* CENTRE-TAPPED COIL
.subckt coil_ct A B CT l_half=1n k=0.6
LA A XA {l_half}
RA XA CT {q_per_henry*l_half}
LB CT XB {l_half}
RB XB B {q_per_henry*l_half}
KAB LA LB {k}
.ends coil_ct

* BALUN
* SE and GND are the single-ended winding; PP and PN the differential one, centre tap CT.
.subckt balun_lumped SE GND PP PN CT l_diff=1n l_se=1n k=0.8
LS SE XS {l_se}
RS XS GND {q_per_henry*l_se}
LPA PP XPA {l_diff/2}
RPA XPA CT {q_per_henry*l_diff/2}
LPB CT XPB {l_diff/2}
RPB XPB PN {q_per_henry*l_diff/2}
KSA LS LPA {k}
KSB LS LPB {k}
KAB LPA LPB {k}
.ends balun_lumped
