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

* band segment of weight 1
xst1 tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.5 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ 1 tail unit, tables/gmid_nfet_01v8_l0p5.csv gm/id 10.9 at 74 ua
xss1 tail band0 tail1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series switch, under 30 mV drop at the top band
xsl1_outp outp band0 outp1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output-side switch keeps the idle segment's gates off the output
xld1_outp outp1 outp1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 1 load unit, diode
xlc1_outp outp1 vctrl vreg vreg sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 1 load unit, vctrl biased
xsl1_outn outn band0 outn1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output-side switch keeps the idle segment's gates off the output
xld1_outn outn1 outn1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 1 load unit, diode
xlc1_outn outn1 vctrl vreg vreg sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 1 load unit, vctrl biased

* band segment of weight 2
xst2 tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=21 l=0.5 nf=2 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ 2 tail unit
xss2 tail band1 tail2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series switch, under 30 mV drop at the top band
xsl2_outp outp band1 outp2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output-side switch keeps the idle segment's gates off the output
xld2_outp outp2 outp2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 2 load unit, diode
xlc2_outp outp2 vctrl vreg vreg sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 2 load unit, vctrl biased
xsl2_outn outn band1 outn2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output-side switch keeps the idle segment's gates off the output
xld2_outn outn2 outn2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 2 load unit, diode
xlc2_outn outn2 vctrl vreg vreg sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 2 load unit, vctrl biased
.ends delay_cell
