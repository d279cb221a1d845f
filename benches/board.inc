* The IP's surroundings on the sensor chip: the bandgap through 1 kOhm, the bias current with
* 10 MOhm beside it, 5 pF pads, the VCM pin's allowed load, static trim levels and tones from the VCM pin.
* Parameters: vdd, vref, start (share of vdd at t = 0), ramp, codea, codeb, tcode, qmode, fmode, pdmode,
* acmag, a05, a2, a8, a14, and the mode changes of a transient: QSEL to qnext at tq, FSEL to fnext at tf,
* PD up at tpdon and down at twake (10 ns edges), with the bias source off while PD is up if srcoff = 1
* (100 ns edges). Each time lies after ramp, and tpdon before twake.
.func bit(c, d) {floor(c/d) - 2*floor(c/(2*d))}

* SUPPLY, REFERENCE AND BIAS
vvdd vdd 0 dc {vdd} pwl(0 {start*vdd} {ramp} {vdd})
vvref vref_source 0 dc {vref}
rvref vref_source vref 1k
vbias_rail bias_rail 0 dc {vdd} pwl(0 {start*vdd} {ramp} {vdd})
iibias bias_rail ibias_source dc {10u - 10u*srcoff*pdmode} pwl(0 {10u - 10u*srcoff*pdmode} {tpdon} {10u - 10u*srcoff*pdmode} {tpdon+100n} {10u - 10u*srcoff} {twake} {10u - 10u*srcoff} {twake+100n} 10u)
ribias bias_rail ibias_source 10meg
vibias ibias_source ibias dc 0 $ reads the pin's current

* TRIM PINS
vtrim0 trim0_source 0 dc {vdd*bit(codea, 1)} pwl(0 {start*vdd*bit(codea, 1)} {ramp} {vdd*bit(codea, 1)} {tcode} {vdd*bit(codea, 1)} {tcode+2n} {vdd*bit(codeb, 1)})
vtrim1 trim1_source 0 dc {vdd*bit(codea, 2)} pwl(0 {start*vdd*bit(codea, 2)} {ramp} {vdd*bit(codea, 2)} {tcode} {vdd*bit(codea, 2)} {tcode+2n} {vdd*bit(codeb, 2)})
vtrim2 trim2_source 0 dc {vdd*bit(codea, 4)} pwl(0 {start*vdd*bit(codea, 4)} {ramp} {vdd*bit(codea, 4)} {tcode} {vdd*bit(codea, 4)} {tcode+2n} {vdd*bit(codeb, 4)})
vtrim3 trim3_source 0 dc {vdd*bit(codea, 8)} pwl(0 {start*vdd*bit(codea, 8)} {ramp} {vdd*bit(codea, 8)} {tcode} {vdd*bit(codea, 8)} {tcode+2n} {vdd*bit(codeb, 8)})
vtrim4 trim4_source 0 dc {vdd*bit(codea, 16)} pwl(0 {start*vdd*bit(codea, 16)} {ramp} {vdd*bit(codea, 16)} {tcode} {vdd*bit(codea, 16)} {tcode+2n} {vdd*bit(codeb, 16)})
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rtrim4 trim4_source trim4 1k

* Q SETTING PINS
vqsel0 qsel0_source 0 dc {vdd*bit(qmode, 1)} pwl(0 {start*vdd*bit(qmode, 1)} {ramp} {vdd*bit(qmode, 1)} {tq} {vdd*bit(qmode, 1)} {tq+10n} {vdd*bit(qnext, 1)})
vqsel1 qsel1_source 0 dc {vdd*bit(qmode, 2)} pwl(0 {start*vdd*bit(qmode, 2)} {ramp} {vdd*bit(qmode, 2)} {tq} {vdd*bit(qmode, 2)} {tq+10n} {vdd*bit(qnext, 2)})
rqsel0 qsel0_source qsel0 1k
rqsel1 qsel1_source qsel1 1k

* CENTRE FREQUENCY AND POWER-DOWN PINS
vfsel fsel_source 0 dc {vdd*fmode} pwl(0 {start*vdd*fmode} {ramp} {vdd*fmode} {tf} {vdd*fmode} {tf+10n} {vdd*fnext})
vpd pd_source 0 dc {vdd*pdmode} pwl(0 {start*vdd*pdmode} {ramp} {vdd*pdmode} {tpdon} {vdd*pdmode} {tpdon+10n} {vdd} {twake} {vdd} {twake+10n} 0)
rfsel fsel_source fsel 1k
rpd pd_source pd 1k

* PADS AND THE VCM PIN'S ALLOWED LOAD
cpadp outp 0 5p
cpadn outn 0 5p
cvcm vcm 0 100p
ivcm vcm 0 dc 1u

* TONES, REFERRED TO THE VCM PIN
vtonep1 tonep1 vcm dc 0 ac {acmag} sin(0 {a05} 0.5meg)
vtonep2 tonep2 tonep1 sin(0 {a2} 2meg)
vtonep3 tonep3 tonep2 sin(0 {a8} 8meg)
vtonep4 tonep4 tonep3 sin(0 {a14} 1.4meg)
rinp tonep4 inp 1k
vtonen1 tonen1 vcm dc 0 ac {acmag} 180 sin(0 {a05} 0.5meg 0 0 180)
vtonen2 tonen2 tonen1 sin(0 {a2} 2meg 0 0 180)
vtonen3 tonen3 tonen2 sin(0 {a8} 8meg 0 0 180)
vtonen4 tonen4 tonen3 sin(0 {a14} 1.4meg 0 0 180)
rinn tonen4 inn 1k
