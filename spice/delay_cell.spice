.subckt delay_cell vreg inp inn outp outn vctrl vbn band0 band1 vss

* input pair and base tail
xin1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ tables/gmid_nfet_01v8_lvt_l0p5.csv, gm/id 11.4 at 112 ua balanced, lvt so the top band's tail fits at the 0.9 V balanced common mode, L 0.5 for flicker
xin2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xin1
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=21 l=0.5 nf=3 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ 2 units of 10.5 um, about 100 uA per unit at vctrl 0.5, 75 ua at vctrl 0.54, tables/gmid_nfet_01v8_l0p5.csv gm/id 10.8

* base symmetric loads
xld_outp outp outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 2 units of 3.5 um, L 0.5 sets the self-loaded speed near 600 MHz, tables/gmid_pfet_01v8_lvt_l0p5.csv gm/id 11.9 at 5 ua balanced
xlc_outp outp vctrl vreg vreg sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ same size as the diode for a symmetric load, tables/gmid_pfet_01v8_lvt_l0p5.csv gm/id 4.3 at 80 ua balanced
xld_outn outn outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 2 units of 3.5 um, L 0.5 sets the self-loaded speed near 600 MHz, tables/gmid_pfet_01v8_lvt_l0p5.csv gm/id 11.9 at 5 ua balanced
xlc_outn outn vctrl vreg vreg sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ same size as the diode for a symmetric load, tables/gmid_pfet_01v8_lvt_l0p5.csv gm/id 4.3 at 80 ua balanced

* band lines to vreg levels
* the pmos sees a 1.8 V high on its gate from a source at vreg, so it stays off and the ripple on the line never reaches band0b or band1b
xbi0p band0b band0 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xbi0n band0b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xbt0p band0t band0b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xbt0n band0t band0b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xbi1p band1b band1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xbi1n band1b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xbt1p band1t band1b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xbt1n band1t band1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
cwire_band0b band0b vss 2f $ estimated wire load
cwire_band0t band0t vss 2f $ estimated wire load
cwire_band1b band1b vss 2f $ estimated wire load
cwire_band1t band1t vss 2f $ estimated wire load

* band segment of weight 1
xsw1 src1 band0b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ load supply switch, shared by both sides so the drop is common mode, about 20 mV at 100 ua
xld1_outp outp outp src1 vreg sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 1 load unit, diode
xlc1_outp outp vctrl src1 vreg sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 1 load unit, vctrl biased
xld1_outn outn outn src1 vreg sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 1 load unit, diode
xlc1_outn outn vctrl src1 vreg sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 1 load unit, vctrl biased
xst1 tail gate1 vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.5 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ 1 tail unit, tables/gmid_nfet_01v8_l0p5.csv gm/id 10.9 at 74 ua
xgn1 gate1 band0t vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate switch, passes the low end of vbn
xgp1 gate1 band0b vbn vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate switch, passes the high end of vbn
xgo1 gate1 band0b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the idle tail off
cwire_src1 src1 vss 3f $ estimated wire load
cwire_gate1 gate1 vss 2f $ estimated wire load

* band segment of weight 2
xsw2 src2 band1b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ twice xsw1
xld2_outp outp outp src2 vreg sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 2 load units, diode
xlc2_outp outp vctrl src2 vreg sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 2 load units, vctrl biased
xld2_outn outn outn src2 vreg sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 2 load units, diode
xlc2_outn outn vctrl src2 vreg sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 2 load units, vctrl biased
xst2 tail gate2 vss vss sky130_fd_pr__nfet_01v8 w=21 l=0.5 nf=2 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ 2 tail units
xgn2 gate2 band1t vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xgn1
xgp2 gate2 band1b vbn vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xgp1
xgo2 gate2 band1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as xgo1
cwire_src2 src2 vss 3f $ estimated wire load
cwire_gate2 gate2 vss 2f $ estimated wire load
.ends delay_cell
