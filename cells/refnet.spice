.subckt refnet vref trim0 trim1 trim2 trim3 trim4 vcm sp sn tp tn vdd vss

* STRING ABOVE THE WINDOW
XRtop vref tap31 vss sky130_fd_pr__res_high_po w=0.69 l=70.81 $ 33.9k, 239k in all for 5 uA from a 1k source

* TARGET WINDOW
* k = R(tn, tap)/R_S = 0.975 x 1.02^(code - 16). The window is res_generic_po, so k rises with
* temperature by its +892 ppm/K less the step resistor's coefficient.
XRtap31 tap31 tap30 sky130_fd_pr__res_generic_po w=4 l=21.05 $ k 1.3122
XRtap30 tap30 tap29 sky130_fd_pr__res_generic_po w=4 l=20.64 $ k 1.2865
XRtap29 tap29 tap28 sky130_fd_pr__res_generic_po w=4 l=20.24 $ k 1.2613
XRtap28 tap28 tap27 sky130_fd_pr__res_generic_po w=4 l=19.84 $ k 1.2365
XRtap27 tap27 tap26 sky130_fd_pr__res_generic_po w=4 l=19.45 $ k 1.2123
XRtap26 tap26 tap25 sky130_fd_pr__res_generic_po w=4 l=19.07 $ k 1.1885
XRtap25 tap25 tap24 sky130_fd_pr__res_generic_po w=4 l=18.70 $ k 1.1652
XRtap24 tap24 tap23 sky130_fd_pr__res_generic_po w=4 l=18.33 $ k 1.1424
XRtap23 tap23 tap22 sky130_fd_pr__res_generic_po w=4 l=17.97 $ k 1.1200
XRtap22 tap22 tap21 sky130_fd_pr__res_generic_po w=4 l=17.62 $ k 1.0980
XRtap21 tap21 tap20 sky130_fd_pr__res_generic_po w=4 l=17.27 $ k 1.0765
XRtap20 tap20 tap19 sky130_fd_pr__res_generic_po w=4 l=16.93 $ k 1.0554
XRtap19 tap19 tap18 sky130_fd_pr__res_generic_po w=4 l=16.60 $ k 1.0347
XRtap18 tap18 tap17 sky130_fd_pr__res_generic_po w=4 l=16.28 $ k 1.0144
XRtap17 tap17 tap16 sky130_fd_pr__res_generic_po w=4 l=15.96 $ k 0.9945
XRtap16 tap16 tap15 sky130_fd_pr__res_generic_po w=4 l=15.64 $ k 0.9750
XRtap15 tap15 tap14 sky130_fd_pr__res_generic_po w=4 l=15.34 $ k 0.9559
XRtap14 tap14 tap13 sky130_fd_pr__res_generic_po w=4 l=15.04 $ k 0.9371
XRtap13 tap13 tap12 sky130_fd_pr__res_generic_po w=4 l=14.74 $ k 0.9188
XRtap12 tap12 tap11 sky130_fd_pr__res_generic_po w=4 l=14.45 $ k 0.9007
XRtap11 tap11 tap10 sky130_fd_pr__res_generic_po w=4 l=14.17 $ k 0.8831
XRtap10 tap10 tap9 sky130_fd_pr__res_generic_po w=4 l=13.89 $ k 0.8658
XRtap9 tap9 tap8 sky130_fd_pr__res_generic_po w=4 l=13.62 $ k 0.8488
XRtap8 tap8 tap7 sky130_fd_pr__res_generic_po w=4 l=13.35 $ k 0.8322
XRtap7 tap7 tap6 sky130_fd_pr__res_generic_po w=4 l=13.09 $ k 0.8158
XRtap6 tap6 tap5 sky130_fd_pr__res_generic_po w=4 l=12.83 $ k 0.7998
XRtap5 tap5 tap4 sky130_fd_pr__res_generic_po w=4 l=12.58 $ k 0.7842
XRtap4 tap4 tap3 sky130_fd_pr__res_generic_po w=4 l=12.33 $ k 0.7688
XRtap3 tap3 tap2 sky130_fd_pr__res_generic_po w=4 l=12.09 $ k 0.7537
XRtap2 tap2 tap1 sky130_fd_pr__res_generic_po w=4 l=11.86 $ k 0.7389
XRtap1 tap1 tap0 sky130_fd_pr__res_generic_po w=4 l=11.62 $ k 0.7244
XRbase tap0 tn sky130_fd_pr__res_generic_po w=4 l=581.15 $ k 0.7102, area for 0.25 % sigma of k at code 0

* GAP TO THE STEP
XRgap tn sp vss sky130_fd_pr__res_high_po w=0.69 l=13.75 $ tn at 0.96 V puts the target CM at 0.98 to 0.99 V

* STEP RESISTOR
* R_S is 10k at w=5.73, each half 2 long segments and 25 short ones of 1 um. The head
* share, 27 heads of 58.8 ohm in each 5k half, is 31.7 % and sets the temperature balance.
* One short segment more a half adds 1.2 % of share and about +6 ppm/K to gm. Shorten the
* long segments by 1.14 um a segment to keep each half at 5k. The share balances the network
* alone, and the replica's step error moves the optimum.
XRstep_p1 sp step_p1 vss sky130_fd_pr__res_high_po w=5.73 l=14.30 $ long, fills the half to 5k
XRstep_p2 step_p1 step_p2 vss sky130_fd_pr__res_high_po w=5.73 l=1.00 $ short, mostly head
XRstep_p3 step_p2 step_p3 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_p4 step_p3 step_p4 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_p5 step_p4 step_p5 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_p6 step_p5 step_p6 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_p7 step_p6 step_p7 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_p8 step_p7 step_p8 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_p9 step_p8 step_p9 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_p10 step_p9 step_p10 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_p11 step_p10 step_p11 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_p12 step_p11 step_p12 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_p13 step_p12 step_p13 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_p14 step_p13 step_p14 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_p15 step_p14 step_p15 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_p16 step_p15 step_p16 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_p17 step_p16 step_p17 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_p18 step_p17 step_p18 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_p19 step_p18 step_p19 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_p20 step_p19 step_p20 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_p21 step_p20 step_p21 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_p22 step_p21 step_p22 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_p23 step_p22 step_p23 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_p24 step_p23 step_p24 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_p25 step_p24 step_p25 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_p26 step_p25 step_p26 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_p27 step_p26 vcm vss sky130_fd_pr__res_high_po w=5.73 l=14.30
XRstep_n1 vcm step_n1 vss sky130_fd_pr__res_high_po w=5.73 l=14.30 $ long, fills the half to 5k
XRstep_n2 step_n1 step_n2 vss sky130_fd_pr__res_high_po w=5.73 l=1.00 $ short, mostly head
XRstep_n3 step_n2 step_n3 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_n4 step_n3 step_n4 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_n5 step_n4 step_n5 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_n6 step_n5 step_n6 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_n7 step_n6 step_n7 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_n8 step_n7 step_n8 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_n9 step_n8 step_n9 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_n10 step_n9 step_n10 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_n11 step_n10 step_n11 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_n12 step_n11 step_n12 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_n13 step_n12 step_n13 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_n14 step_n13 step_n14 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_n15 step_n14 step_n15 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_n16 step_n15 step_n16 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_n17 step_n16 step_n17 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_n18 step_n17 step_n18 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_n19 step_n18 step_n19 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_n20 step_n19 step_n20 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_n21 step_n20 step_n21 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_n22 step_n21 step_n22 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_n23 step_n22 step_n23 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_n24 step_n23 step_n24 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_n25 step_n24 step_n25 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_n26 step_n25 step_n26 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRstep_n27 step_n26 sn vss sky130_fd_pr__res_high_po w=5.73 l=14.30

* STRING BELOW THE STEP
XRbottom1 sn bottom1 vss sky130_fd_pr__res_high_po w=0.69 l=91.78 $ 4 x 43.75k, vcm at 180k of 240k with the source
XRbottom2 bottom1 bottom2 vss sky130_fd_pr__res_high_po w=0.69 l=91.78
XRbottom3 bottom2 bottom3 vss sky130_fd_pr__res_high_po w=0.69 l=91.78
XRbottom4 bottom3 vss vss sky130_fd_pr__res_high_po w=0.69 l=91.78

* TRIM INVERTERS
XMinvn0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static levels, l=0.5 against hot leakage
XMinvp0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinvn1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinvn2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp2 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinvn3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp3 trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinvn4 trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp4 trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SWITCH TREE
* Both sides of each gate sit near threshold with 1.0 V taps at 1.62 V, slow and cold. The
* n side is lvt because nfet_01v8 is fully off there. No DC current flows through the tree.
* trim0, LSB
XMn0_0 tap0 trimb0 branch1_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, l=0.35 minimum
XMp0_0 tap0 trim0 branch1_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ w=2 settles a code step in 0.27 us at slow cold
XMn0_1 tap1 trim0 branch1_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_1 tap1 trimb0 branch1_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0_2 tap2 trimb0 branch1_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_2 tap2 trim0 branch1_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0_3 tap3 trim0 branch1_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_3 tap3 trimb0 branch1_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0_4 tap4 trimb0 branch1_2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_4 tap4 trim0 branch1_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0_5 tap5 trim0 branch1_2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_5 tap5 trimb0 branch1_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0_6 tap6 trimb0 branch1_3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_6 tap6 trim0 branch1_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0_7 tap7 trim0 branch1_3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_7 tap7 trimb0 branch1_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0_8 tap8 trimb0 branch1_4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_8 tap8 trim0 branch1_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0_9 tap9 trim0 branch1_4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_9 tap9 trimb0 branch1_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0_10 tap10 trimb0 branch1_5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_10 tap10 trim0 branch1_5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0_11 tap11 trim0 branch1_5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_11 tap11 trimb0 branch1_5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0_12 tap12 trimb0 branch1_6 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_12 tap12 trim0 branch1_6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0_13 tap13 trim0 branch1_6 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_13 tap13 trimb0 branch1_6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0_14 tap14 trimb0 branch1_7 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_14 tap14 trim0 branch1_7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0_15 tap15 trim0 branch1_7 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_15 tap15 trimb0 branch1_7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0_16 tap16 trimb0 branch1_8 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_16 tap16 trim0 branch1_8 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0_17 tap17 trim0 branch1_8 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_17 tap17 trimb0 branch1_8 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0_18 tap18 trimb0 branch1_9 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_18 tap18 trim0 branch1_9 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0_19 tap19 trim0 branch1_9 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_19 tap19 trimb0 branch1_9 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0_20 tap20 trimb0 branch1_10 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_20 tap20 trim0 branch1_10 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0_21 tap21 trim0 branch1_10 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_21 tap21 trimb0 branch1_10 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0_22 tap22 trimb0 branch1_11 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_22 tap22 trim0 branch1_11 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0_23 tap23 trim0 branch1_11 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_23 tap23 trimb0 branch1_11 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0_24 tap24 trimb0 branch1_12 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_24 tap24 trim0 branch1_12 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0_25 tap25 trim0 branch1_12 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_25 tap25 trimb0 branch1_12 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0_26 tap26 trimb0 branch1_13 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_26 tap26 trim0 branch1_13 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0_27 tap27 trim0 branch1_13 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_27 tap27 trimb0 branch1_13 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0_28 tap28 trimb0 branch1_14 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_28 tap28 trim0 branch1_14 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0_29 tap29 trim0 branch1_14 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_29 tap29 trimb0 branch1_14 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0_30 tap30 trimb0 branch1_15 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_30 tap30 trim0 branch1_15 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0_31 tap31 trim0 branch1_15 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0_31 tap31 trimb0 branch1_15 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* trim1
XMn1_0 branch1_0 trimb1 branch2_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1_0 branch1_0 trim1 branch2_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn1_1 branch1_1 trim1 branch2_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1_1 branch1_1 trimb1 branch2_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn1_2 branch1_2 trimb1 branch2_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1_2 branch1_2 trim1 branch2_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn1_3 branch1_3 trim1 branch2_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1_3 branch1_3 trimb1 branch2_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn1_4 branch1_4 trimb1 branch2_2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1_4 branch1_4 trim1 branch2_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn1_5 branch1_5 trim1 branch2_2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1_5 branch1_5 trimb1 branch2_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn1_6 branch1_6 trimb1 branch2_3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1_6 branch1_6 trim1 branch2_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn1_7 branch1_7 trim1 branch2_3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1_7 branch1_7 trimb1 branch2_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn1_8 branch1_8 trimb1 branch2_4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1_8 branch1_8 trim1 branch2_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn1_9 branch1_9 trim1 branch2_4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1_9 branch1_9 trimb1 branch2_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn1_10 branch1_10 trimb1 branch2_5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1_10 branch1_10 trim1 branch2_5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn1_11 branch1_11 trim1 branch2_5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1_11 branch1_11 trimb1 branch2_5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn1_12 branch1_12 trimb1 branch2_6 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1_12 branch1_12 trim1 branch2_6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn1_13 branch1_13 trim1 branch2_6 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1_13 branch1_13 trimb1 branch2_6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn1_14 branch1_14 trimb1 branch2_7 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1_14 branch1_14 trim1 branch2_7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn1_15 branch1_15 trim1 branch2_7 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1_15 branch1_15 trimb1 branch2_7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* trim2
XMn2_0 branch2_0 trimb2 branch3_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2_0 branch2_0 trim2 branch3_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2_1 branch2_1 trim2 branch3_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2_1 branch2_1 trimb2 branch3_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2_2 branch2_2 trimb2 branch3_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2_2 branch2_2 trim2 branch3_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2_3 branch2_3 trim2 branch3_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2_3 branch2_3 trimb2 branch3_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2_4 branch2_4 trimb2 branch3_2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2_4 branch2_4 trim2 branch3_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2_5 branch2_5 trim2 branch3_2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2_5 branch2_5 trimb2 branch3_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2_6 branch2_6 trimb2 branch3_3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2_6 branch2_6 trim2 branch3_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2_7 branch2_7 trim2 branch3_3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2_7 branch2_7 trimb2 branch3_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* trim3
XMn3_0 branch3_0 trimb3 branch4_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp3_0 branch3_0 trim3 branch4_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn3_1 branch3_1 trim3 branch4_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp3_1 branch3_1 trimb3 branch4_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn3_2 branch3_2 trimb3 branch4_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp3_2 branch3_2 trim3 branch4_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn3_3 branch3_3 trim3 branch4_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp3_3 branch3_3 trimb3 branch4_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* trim4, MSB
XMn4_0 branch4_0 trimb4 tp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp4_0 branch4_0 trim4 tp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn4_1 branch4_1 trim4 tp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp4_1 branch4_1 trimb4 tp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOAD
* taps and tree nodes 20 to 50 um, trimb across the tree, jumpers between R_S segments
cw_tap0 tap0 vss 3f
cw_tap1 tap1 vss 3f
cw_tap2 tap2 vss 3f
cw_tap3 tap3 vss 3f
cw_tap4 tap4 vss 3f
cw_tap5 tap5 vss 3f
cw_tap6 tap6 vss 3f
cw_tap7 tap7 vss 3f
cw_tap8 tap8 vss 3f
cw_tap9 tap9 vss 3f
cw_tap10 tap10 vss 3f
cw_tap11 tap11 vss 3f
cw_tap12 tap12 vss 3f
cw_tap13 tap13 vss 3f
cw_tap14 tap14 vss 3f
cw_tap15 tap15 vss 3f
cw_tap16 tap16 vss 3f
cw_tap17 tap17 vss 3f
cw_tap18 tap18 vss 3f
cw_tap19 tap19 vss 3f
cw_tap20 tap20 vss 3f
cw_tap21 tap21 vss 3f
cw_tap22 tap22 vss 3f
cw_tap23 tap23 vss 3f
cw_tap24 tap24 vss 3f
cw_tap25 tap25 vss 3f
cw_tap26 tap26 vss 3f
cw_tap27 tap27 vss 3f
cw_tap28 tap28 vss 3f
cw_tap29 tap29 vss 3f
cw_tap30 tap30 vss 3f
cw_tap31 tap31 vss 3f
cw_branch1_0 branch1_0 vss 3f
cw_branch1_1 branch1_1 vss 3f
cw_branch1_2 branch1_2 vss 3f
cw_branch1_3 branch1_3 vss 3f
cw_branch1_4 branch1_4 vss 3f
cw_branch1_5 branch1_5 vss 3f
cw_branch1_6 branch1_6 vss 3f
cw_branch1_7 branch1_7 vss 3f
cw_branch1_8 branch1_8 vss 3f
cw_branch1_9 branch1_9 vss 3f
cw_branch1_10 branch1_10 vss 3f
cw_branch1_11 branch1_11 vss 3f
cw_branch1_12 branch1_12 vss 3f
cw_branch1_13 branch1_13 vss 3f
cw_branch1_14 branch1_14 vss 3f
cw_branch1_15 branch1_15 vss 3f
cw_branch2_0 branch2_0 vss 4f
cw_branch2_1 branch2_1 vss 4f
cw_branch2_2 branch2_2 vss 4f
cw_branch2_3 branch2_3 vss 4f
cw_branch2_4 branch2_4 vss 4f
cw_branch2_5 branch2_5 vss 4f
cw_branch2_6 branch2_6 vss 4f
cw_branch2_7 branch2_7 vss 4f
cw_branch3_0 branch3_0 vss 5f
cw_branch3_1 branch3_1 vss 5f
cw_branch3_2 branch3_2 vss 5f
cw_branch3_3 branch3_3 vss 5f
cw_branch4_0 branch4_0 vss 6f
cw_branch4_1 branch4_1 vss 6f
cw_trimb0 trimb0 vss 6f
cw_trimb1 trimb1 vss 6f
cw_trimb2 trimb2 vss 6f
cw_trimb3 trimb3 vss 6f
cw_trimb4 trimb4 vss 6f
cw_step_p1 step_p1 vss 1f
cw_step_p2 step_p2 vss 1f
cw_step_p3 step_p3 vss 1f
cw_step_p4 step_p4 vss 1f
cw_step_p5 step_p5 vss 1f
cw_step_p6 step_p6 vss 1f
cw_step_p7 step_p7 vss 1f
cw_step_p8 step_p8 vss 1f
cw_step_p9 step_p9 vss 1f
cw_step_p10 step_p10 vss 1f
cw_step_p11 step_p11 vss 1f
cw_step_p12 step_p12 vss 1f
cw_step_p13 step_p13 vss 1f
cw_step_p14 step_p14 vss 1f
cw_step_p15 step_p15 vss 1f
cw_step_p16 step_p16 vss 1f
cw_step_p17 step_p17 vss 1f
cw_step_p18 step_p18 vss 1f
cw_step_p19 step_p19 vss 1f
cw_step_p20 step_p20 vss 1f
cw_step_p21 step_p21 vss 1f
cw_step_p22 step_p22 vss 1f
cw_step_p23 step_p23 vss 1f
cw_step_p24 step_p24 vss 1f
cw_step_p25 step_p25 vss 1f
cw_step_p26 step_p26 vss 1f
cw_step_n1 step_n1 vss 1f
cw_step_n2 step_n2 vss 1f
cw_step_n3 step_n3 vss 1f
cw_step_n4 step_n4 vss 1f
cw_step_n5 step_n5 vss 1f
cw_step_n6 step_n6 vss 1f
cw_step_n7 step_n7 vss 1f
cw_step_n8 step_n8 vss 1f
cw_step_n9 step_n9 vss 1f
cw_step_n10 step_n10 vss 1f
cw_step_n11 step_n11 vss 1f
cw_step_n12 step_n12 vss 1f
cw_step_n13 step_n13 vss 1f
cw_step_n14 step_n14 vss 1f
cw_step_n15 step_n15 vss 1f
cw_step_n16 step_n16 vss 1f
cw_step_n17 step_n17 vss 1f
cw_step_n18 step_n18 vss 1f
cw_step_n19 step_n19 vss 1f
cw_step_n20 step_n20 vss 1f
cw_step_n21 step_n21 vss 1f
cw_step_n22 step_n22 vss 1f
cw_step_n23 step_n23 vss 1f
cw_step_n24 step_n24 vss 1f
cw_step_n25 step_n25 vss 1f
cw_step_n26 step_n26 vss 1f
cw_bottom1 bottom1 vss 2f
cw_bottom2 bottom2 vss 2f
cw_bottom3 bottom3 vss 2f
.ends refnet
