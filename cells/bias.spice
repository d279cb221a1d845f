.subckt bias nbias vbn vbp vdd vss

* REFERENCE
xref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA from the IBIAS pin

* PFET CASCODE GATE
xsinkp vbp nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 2 uA
xstackp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one |Vth| plus about 0.3 V below vdd

* PFET MIRROR
xsinkm mirror nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 2 uA
xmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low overdrive, 2 uA
xsourcen vbn mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA

* NFET CASCODE GATE
xstackc vbn vbn stack vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ OTA cascode length
xstacki stack stack vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ above OTA input density

* WIRE LOADS
cw_mirror mirror vss 3f $ two short gates
cw_stack stack vss 2f $ inside the stack
.ends
