.subckt regulator_string5 top bottom vss
xr1 top n1 vss sky130_fd_pr__res_high_po_0p35 l=4 $ divider unit, about 4.9 kohm
xr2 n1 n2 vss sky130_fd_pr__res_high_po_0p35 l=4 $ divider unit
xr3 n2 n3 vss sky130_fd_pr__res_high_po_0p35 l=4 $ divider unit
xr4 n3 n4 vss sky130_fd_pr__res_high_po_0p35 l=4 $ divider unit
xr5 n4 bottom vss sky130_fd_pr__res_high_po_0p35 l=4 $ divider unit
.ends regulator_string5

.subckt regulator vdd vbg en vreg pgood vss

* reference current
xmref nsw vbg nref vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbg - vgs across rref gives about 7 uA at tt
xrref nref vss vss sky130_fd_pr__res_high_po_0p35 l=64 $ 64 kohm sets the reference current
xmsw pbias en nsw vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable switch, small drop at 10 uA
xmpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode of the vdd mirror at 6.6 ua, l 1 for matching, gm/id 10.1 simulated, longer than the 0.5 of tables/gmid_pfet_01v8_lvt_l0p5.csv
xmpn nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 7 ua reference into the nmos mirror, gm/id 9.9 simulated, l 1, longer than the 0.5 of tables/gmid_pfet_01v8_lvt_l0p5.csv
xmnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode of the nmos mirror at 7 ua, gm/id 14.4 simulated, l 1, longer than the 0.5 of tables/gmid_nfet_01v8_l0p5.csv
cwire_nsw nsw vss 1f $ estimated wire load
cwire_nref nref vss 1f $ estimated wire load
cwire_pbias pbias vss 2f $ estimated wire load
cwire_nbias nbias vss 5f $ estimated wire load

* cascode gate bias
xmpc vcas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 6 ua reference into the cascode bias string, gm/id 10.1 simulated, l 1, longer than the 0.5 of tables/gmid_pfet_01v8_lvt_l0p5.csv
xrcas vcas ncas vss sky130_fd_pr__res_high_po_0p35 l=140 $ 7 uA x 140 kohm puts the pair drains near 0.75 V
xmnc ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ tables/gmid_nfet_01v8_l0p5.csv, gm/id 17 at 1.8 ua/um, a third of the cascodes' density
cwire_vcas vcas vss 2f $ estimated wire load
xccas vdd vcas sky130_fd_pr__cap_mim_m3_1 w=25 l=50 $ 2.5 pF, a third of the vcas capacitance to vdd keeps the supply feedforward tuned
xccasn vss vcas vss vss sky130_fd_pr__nfet_01v8 w=64 l=10 nf=4 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ mos capacitor, 5 pF, with xccas a 130 khz pole on the bias noise, small enough for vcas to settle within 1 us of en
cwire_ncas ncas vss 1f $ estimated wire load

* cascode current source bias
xmpx xbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 7 ua into the diode of the cascode current sources, same as xmpn
xmxd xbias xbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ diode for xmx1 and xmx2, same l 8, a sixth of their width
cwire_xbias xbias vss 2f $ estimated wire load

* bandgap filter
xrf vbg vbgf vss sky130_fd_pr__res_high_po_0p35 l=100 $ about 100 kohm, low so that its own 4kTR stays below the pin noise
xcf vss vbgf vss vss sky130_fd_pr__nfet_01v8 w=192 l=10 nf=12 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ mos capacitor, 15 pF, 100 khz pole, 1.5 us time constant keeps pgood within 3 us of en
cwire_vbgf vbgf vss 2f $ estimated wire load

* error amplifier
xmtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 14.5 ua tail, gm/id 14.5 simulated, l 1, longer than the 0.5 of tables/gmid_nfet_01v8_l0p5.csv
xm1 x1 fb tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id 21 at 8.2 ua simulated, weak inversion, area for low flicker noise, l 1, longer than the 0.5 of tables/gmid_nfet_01v8_l0p5.csv
xm2 x2 vbgf tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xm1
xmx1 x1 xbias vss vss sky130_fd_pr__nfet_01v8 w=18 l=8 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 44 ua extra raises the cascode gm, gm/id 4.7 simulated for a low noise current, vdsat 0.39 v at ss against 0.75 v of drain
xmx2 x2 xbias vss vss sky130_fd_pr__nfet_01v8 w=18 l=8 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ matches xmx1
xmc1 y1 vcas x1 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matches xmc2, tables/gmid_nfet_01v8_l0p5.csv gm/id 20 at 0.66 ua/um
xmc2 pg vcas x2 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ current buffer for the miller capacitor, tables/gmid_nfet_01v8_l0p5.csv gm/id 20 at 0.64 ua/um, wide for a fast inner loop at ss
xml1 y1 y1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ load diode at 53 ua, output referenced to vdd, gm/id 11.4 simulated, l 1, longer than the 0.5 of tables/gmid_pfet_01v8_lvt_l0p5.csv
xml2 pg y1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ load at 51 ua, l 1 for gain, gm/id 11.5 simulated, longer than the 0.5 of tables/gmid_pfet_01v8_lvt_l0p5.csv
cwire_tail tail vss 1f $ estimated wire load
cwire_fb fb vss 5f $ estimated wire load
cwire_x1 x1 vss 1f $ estimated wire load
cwire_x2 x2 vss 2f $ estimated wire load
cwire_y1 y1 vss 1f $ estimated wire load
cwire_pg pg vss 10f $ estimated wire load

* compensation
xcc vreg x2 sky130_fd_pr__cap_mim_m3_1 w=44 l=120 $ 10.6 pF, keeps the no-load phase margin with the larger input pair and 800 pF on vreg
xcff vdd x2 sky130_fd_pr__cap_mim_m3_1 w=30 l=80 $ 4.8 pF supply feedforward, tuned with xcbleed for the 5 mhz ripple at ss, ff close behind

* pass device
xmpass vreg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8000 l=0.5 nf=400 ad=2320 as=2320 pd=16000.58 ps=16000.58 $ tables/gmid_pfet_01v8_lvt_l0p5.csv, gm/id 15.5 at 1.37 ma (tt), 6 mA in saturation at 0.26 V drop, ss
xmoff pg en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the pass gate at vdd while disabled
xrbleed nbias nbleed vss sky130_fd_pr__res_high_po_0p35 l=330 $ about 400 kohm, with xcbleed a 100 khz high pass from vdd to the bleed gate
xcbleed vdd nbleed sky130_fd_pr__cap_mim_m3_1 w=20 l=100 $ 4 pF, puts 0.9 of the supply ripple on the bleed gate, so the bleed gm cancels most of the pass device's 1.6 mS of output conductance
xmbleed vreg nbleed vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ about 120 ua minimum load keeps the pass gm up, gm/id 14.2 simulated, l 1, longer than the 0.5 of tables/gmid_nfet_01v8_l0p5.csv
cwire_nbleed nbleed vss 2f $ estimated wire load

* decoupling
xcdec vss vreg vss vss sky130_fd_pr__nfet_01v8 w=10240 l=10 nf=512 ad=2969.6 as=2969.6 pd=20480.58 ps=20480.58 $ mos capacitor, about 800 pF at 7.8 fF/um2, halves the direct supply coupling through the pass drain and the miller capacitor

* divider, 70 units with taps 66, 65 and 60 units above vss
xra1 vreg ra1 vss sky130_fd_pr__res_high_po_0p35 l=4 $ divider unit
xra2 ra1 ra2 vss sky130_fd_pr__res_high_po_0p35 l=4 $ divider unit
xra3 ra2 ra3 vss sky130_fd_pr__res_high_po_0p35 l=4 $ divider unit
xra4 ra3 taphigh vss sky130_fd_pr__res_high_po_0p35 l=4 $ divider unit
xrab taphigh taplow vss sky130_fd_pr__res_high_po_0p35 l=4 $ divider unit, sets the hysteresis
xrb taplow fb vss regulator_string5 $ five units
xrc1 fb rc1 vss regulator_string5 $ five units
xrc2 rc1 rc2 vss regulator_string5 $ five units
xrc3 rc2 rc3 vss regulator_string5 $ five units
xrc4 rc3 rc4 vss regulator_string5 $ five units
xrc5 rc4 rc5 vss regulator_string5 $ five units
xrc6 rc5 rc6 vss regulator_string5 $ five units
xrc7 rc6 rc7 vss regulator_string5 $ five units
xrc8 rc7 rc8 vss regulator_string5 $ five units
xrc9 rc8 rc9 vss regulator_string5 $ five units
xrc10 rc9 rc10 vss regulator_string5 $ five units
xrc11 rc10 rc11 vss regulator_string5 $ five units
xrc12 rc11 vss vss regulator_string5 $ five units
cwire_taphigh taphigh vss 2f $ estimated wire load
cwire_taplow taplow vss 2f $ estimated wire load

* power-good comparator
xmgt gtail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3.5 uA tail
xmga ga sense gtail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair, L 0.5 for offset
xmgb gout vbg gtail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmga
xmgl1 ga ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode
xmgl2 gout ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror output
cwire_gtail gtail vss 1f $ estimated wire load
cwire_ga ga vss 1f $ estimated wire load
cwire_gout gout vss 1f $ estimated wire load
cwire_sense sense vss 2f $ estimated wire load

* tap select for hysteresis
xmsh1 taphigh pgood sense vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum gate, no dc current
xmsh2 taphigh goodb sense vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum gate, no dc current
xmsl1 taplow goodb sense vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum gate, no dc current
xmsl2 taplow pgood sense vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum gate, no dc current

* output logic
xmi1n goutb gout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long nmos raises the threshold
xmi1p goutb gout vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first inverter
xmi2n gbuf goutb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xmi2p gbuf goutb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xmnd1 goodb gbuf nd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ nand with en, stacked nmos doubled
xmnd2 nd en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ nand with en, stacked nmos doubled
xmnd3 goodb gbuf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand pull-up
xmnd4 goodb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand pull-up
xmo1n pgood goodb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output driver
xmo1p pgood goodb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output driver
xmeni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xmenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xmgoff gout enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum gate, holds gout low while disabled
cwire_enb enb vss 1f $ estimated wire load
cwire_goutb goutb vss 1f $ estimated wire load
cwire_gbuf gbuf vss 1f $ estimated wire load
cwire_nd nd vss 1f $ estimated wire load
cwire_goodb goodb vss 2f $ estimated wire load

.ends regulator
