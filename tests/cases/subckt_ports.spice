* two subcircuits, one with a continuation line
.subckt dco_bank node vss band0
.ends dco_bank
.SUBCKT DCO vreg vss iref band0 band1
+ range0 range1 filter_bypass osc
x1 a b c inv
.ends dco
