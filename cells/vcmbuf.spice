.subckt vcmbuf in out nbias vdd vss

* BIAS
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 1.7 uA
xsinkq quiet nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 uA, about half the tail
xsink out nbias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 2.6 uA, the pull-down limit

* INPUT PAIR
xinp first in tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/ID 23 at 0.85 uA, area for offset
xinn diode out tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/ID 23 at 0.85 uA, area for offset

* LOAD
xdiode diode diode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short and narrow for a fast mirror
xmirror first diode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The resistor holds the first-stage gain near 9 and its pole near 8 MHz. Its far end
* sits on a quiet copy of the diode voltage, so it carries almost no current at balance.
* It is drawn as ten 43 um strips in series, each with its own heads.
xload1 first load1 vss sky130_fd_pr__res_high_po w=0.35 l=42.13 $ 429 kOhm in all, as one 430 um strip
xload2 load1 load2 vss sky130_fd_pr__res_high_po w=0.35 l=42.13
xload3 load2 load3 vss sky130_fd_pr__res_high_po w=0.35 l=42.13
xload4 load3 load4 vss sky130_fd_pr__res_high_po w=0.35 l=42.13
xload5 load4 load5 vss sky130_fd_pr__res_high_po w=0.35 l=42.13
xload6 load5 load6 vss sky130_fd_pr__res_high_po w=0.35 l=42.13
xload7 load6 load7 vss sky130_fd_pr__res_high_po w=0.35 l=42.13
xload8 load7 load8 vss sky130_fd_pr__res_high_po w=0.35 l=42.13
xload9 load8 load9 vss sky130_fd_pr__res_high_po w=0.35 l=42.13
xload10 load9 quiet vss sky130_fd_pr__res_high_po w=0.35 l=42.13
xquiet quiet quiet vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same density as the diode

* OUTPUT STAGE
xdrive1 out first vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three copies of the diode
xdrive2 out first vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive3 out first vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* With a small pin load the capacitor sets the dominant pole, and the series resistor
* adds a zero near 5 MHz that holds the phase margin near 65 degrees.
xzero out hold vss sky130_fd_pr__res_high_po w=1.41 l=18 $ 4.4 kOhm
xhold1 hold vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 6.8 pF in four plates
xhold2 hold vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xhold3 hold vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xhold4 hold vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29

.ends
