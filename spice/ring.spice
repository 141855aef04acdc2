.subckt ring vreg vctrl vbn band0 band1 p0 n0 p1 n1 p2 n2 p3 n3 vss

* stage 3 feeds stage 0 crossed
xstage0 vreg n3 p3 p0 n0 vctrl vbn band0 band1 vss delay_cell
xstage1 vreg p0 n0 p1 n1 vctrl vbn band0 band1 vss delay_cell
xstage2 vreg p1 n1 p2 n2 vctrl vbn band0 band1 vss delay_cell
xstage3 vreg p2 n2 p3 n3 vctrl vbn band0 band1 vss delay_cell

cwire_p0 p0 vss 5f $ estimated wire load
cwire_n0 n0 vss 5f $ estimated wire load
cwire_p1 p1 vss 5f $ estimated wire load
cwire_n1 n1 vss 5f $ estimated wire load
cwire_p2 p2 vss 5f $ estimated wire load
cwire_n2 n2 vss 5f $ estimated wire load
cwire_p3 p3 vss 5f $ estimated wire load
cwire_n3 n3 vss 5f $ estimated wire load
cwire_vbn vbn vss 10f $ estimated wire load
cwire_vctrl vctrl vss 10f $ estimated wire load
.ends ring
