v {xschem version=3.4.5 file_version=1.2}
T {Written by cellsizer/cace.tcl: cellsizer cace sky130} 0 -160 0 0 0.3 0.3 {}
T {Limits from signoff/seg6_sky130.limits.toml, bias from sizes/sky130.tcl} 0 -140 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {devices/code.sym} 0 0 0 0 {name=TESTBENCH only_toplevel=false value="* unit-current sigma/I of unit, sky130, from the proof deck of cellsizer/unitproof.tcl
.param mc_mm_switch=1
.param mc_pr_switch=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include CACE\{PDK_ROOT\}/sky130A/libs.tech/combined/continuous/parameters_fet_CACE\{corner\}.spice
.include CACE\{PDK_ROOT\}/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include CACE\{PDK_ROOT\}/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include CACE\{PDK_ROOT\}/sky130A/libs.tech/combined/continuous/models_global.spice
.include CACE\{PDK_ROOT\}/sky130A/libs.tech/combined/continuous/models_fet.spice
.include CACE\{PDK_ROOT\}/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include CACE\{PDK_ROOT\}/sky130A/libs.tech/combined/corners/CACE\{corner\}.spice

.option reltol=1e-7 abstol=1e-15 vntol=1e-12 itl1=400 itl2=200
.temp CACE\{temperature\}
.param vdd = CACE\{vdd\}
.param vout_lo = 0.70
.param centre = \{(vout_lo + vdd) / 2\}
.include CACE\{root\}/build/netlist/sky130/unit.spice

* supplies and reference
vdd   vdd  0    \{vdd\}
iref  vdd  vbn  16u
vcen  cen  0    \{centre\}

* reference unit, a low-voltage cascode diode, and the VCAS diode
xmr1a_1 r1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=4.27 l=2.05
xmr1a_2 r1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=4.27 l=2.05
xmr1a_3 r1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=4.27 l=2.05
xmr1b_1 r1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=4.27 l=2.05
xmr1b_2 r1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=4.27 l=2.05
xmr1b_3 r1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=4.27 l=2.05
xmr2_1 vbn vcas r1 0 sky130_fd_pr__nfet_01v8 w=3.33 l=0.3
xmc1a_1 pd vbn 0 0 sky130_fd_pr__nfet_01v8 w=4.27 l=2.05
xmc1a_2 pd vbn 0 0 sky130_fd_pr__nfet_01v8 w=4.27 l=2.05
xmc1a_3 pd vbn 0 0 sky130_fd_pr__nfet_01v8 w=4.27 l=2.05
xmc1b_1 pd vbn 0 0 sky130_fd_pr__nfet_01v8 w=4.27 l=2.05
xmc1b_2 pd vbn 0 0 sky130_fd_pr__nfet_01v8 w=4.27 l=2.05
xmc1b_3 pd vbn 0 0 sky130_fd_pr__nfet_01v8 w=4.27 l=2.05
xmp1_1 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp1_2 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp1_3 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp1_4 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp1_5 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp1_6 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp1_7 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp1_8 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp1_9 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp2_1 vcas pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp2_2 vcas pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp2_3 vcas pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp2_4 vcas pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp2_5 vcas pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp2_6 vcas pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp2_7 vcas pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp2_8 vcas pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp2_9 vcas pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmcas_1 ncas vcas 0 0 sky130_fd_pr__nfet_01v8 w=5.34 l=4
xmcasb_1 vcas vcas ncas 0 sky130_fd_pr__nfet_01v8 w=5.34 l=4
.option seed=4

* 200 cells in normal mode, each output on a source of its own
vo1  o1  0  \{centre\}
xcell1  vbn  vcas  vdd  0  0  o1  cen  cen  0  unit
vo2  o2  0  \{centre\}
xcell2  vbn  vcas  vdd  0  0  o2  cen  cen  0  unit
vo3  o3  0  \{centre\}
xcell3  vbn  vcas  vdd  0  0  o3  cen  cen  0  unit
vo4  o4  0  \{centre\}
xcell4  vbn  vcas  vdd  0  0  o4  cen  cen  0  unit
vo5  o5  0  \{centre\}
xcell5  vbn  vcas  vdd  0  0  o5  cen  cen  0  unit
vo6  o6  0  \{centre\}
xcell6  vbn  vcas  vdd  0  0  o6  cen  cen  0  unit
vo7  o7  0  \{centre\}
xcell7  vbn  vcas  vdd  0  0  o7  cen  cen  0  unit
vo8  o8  0  \{centre\}
xcell8  vbn  vcas  vdd  0  0  o8  cen  cen  0  unit
vo9  o9  0  \{centre\}
xcell9  vbn  vcas  vdd  0  0  o9  cen  cen  0  unit
vo10  o10  0  \{centre\}
xcell10  vbn  vcas  vdd  0  0  o10  cen  cen  0  unit
vo11  o11  0  \{centre\}
xcell11  vbn  vcas  vdd  0  0  o11  cen  cen  0  unit
vo12  o12  0  \{centre\}
xcell12  vbn  vcas  vdd  0  0  o12  cen  cen  0  unit
vo13  o13  0  \{centre\}
xcell13  vbn  vcas  vdd  0  0  o13  cen  cen  0  unit
vo14  o14  0  \{centre\}
xcell14  vbn  vcas  vdd  0  0  o14  cen  cen  0  unit
vo15  o15  0  \{centre\}
xcell15  vbn  vcas  vdd  0  0  o15  cen  cen  0  unit
vo16  o16  0  \{centre\}
xcell16  vbn  vcas  vdd  0  0  o16  cen  cen  0  unit
vo17  o17  0  \{centre\}
xcell17  vbn  vcas  vdd  0  0  o17  cen  cen  0  unit
vo18  o18  0  \{centre\}
xcell18  vbn  vcas  vdd  0  0  o18  cen  cen  0  unit
vo19  o19  0  \{centre\}
xcell19  vbn  vcas  vdd  0  0  o19  cen  cen  0  unit
vo20  o20  0  \{centre\}
xcell20  vbn  vcas  vdd  0  0  o20  cen  cen  0  unit
vo21  o21  0  \{centre\}
xcell21  vbn  vcas  vdd  0  0  o21  cen  cen  0  unit
vo22  o22  0  \{centre\}
xcell22  vbn  vcas  vdd  0  0  o22  cen  cen  0  unit
vo23  o23  0  \{centre\}
xcell23  vbn  vcas  vdd  0  0  o23  cen  cen  0  unit
vo24  o24  0  \{centre\}
xcell24  vbn  vcas  vdd  0  0  o24  cen  cen  0  unit
vo25  o25  0  \{centre\}
xcell25  vbn  vcas  vdd  0  0  o25  cen  cen  0  unit
vo26  o26  0  \{centre\}
xcell26  vbn  vcas  vdd  0  0  o26  cen  cen  0  unit
vo27  o27  0  \{centre\}
xcell27  vbn  vcas  vdd  0  0  o27  cen  cen  0  unit
vo28  o28  0  \{centre\}
xcell28  vbn  vcas  vdd  0  0  o28  cen  cen  0  unit
vo29  o29  0  \{centre\}
xcell29  vbn  vcas  vdd  0  0  o29  cen  cen  0  unit
vo30  o30  0  \{centre\}
xcell30  vbn  vcas  vdd  0  0  o30  cen  cen  0  unit
vo31  o31  0  \{centre\}
xcell31  vbn  vcas  vdd  0  0  o31  cen  cen  0  unit
vo32  o32  0  \{centre\}
xcell32  vbn  vcas  vdd  0  0  o32  cen  cen  0  unit
vo33  o33  0  \{centre\}
xcell33  vbn  vcas  vdd  0  0  o33  cen  cen  0  unit
vo34  o34  0  \{centre\}
xcell34  vbn  vcas  vdd  0  0  o34  cen  cen  0  unit
vo35  o35  0  \{centre\}
xcell35  vbn  vcas  vdd  0  0  o35  cen  cen  0  unit
vo36  o36  0  \{centre\}
xcell36  vbn  vcas  vdd  0  0  o36  cen  cen  0  unit
vo37  o37  0  \{centre\}
xcell37  vbn  vcas  vdd  0  0  o37  cen  cen  0  unit
vo38  o38  0  \{centre\}
xcell38  vbn  vcas  vdd  0  0  o38  cen  cen  0  unit
vo39  o39  0  \{centre\}
xcell39  vbn  vcas  vdd  0  0  o39  cen  cen  0  unit
vo40  o40  0  \{centre\}
xcell40  vbn  vcas  vdd  0  0  o40  cen  cen  0  unit
vo41  o41  0  \{centre\}
xcell41  vbn  vcas  vdd  0  0  o41  cen  cen  0  unit
vo42  o42  0  \{centre\}
xcell42  vbn  vcas  vdd  0  0  o42  cen  cen  0  unit
vo43  o43  0  \{centre\}
xcell43  vbn  vcas  vdd  0  0  o43  cen  cen  0  unit
vo44  o44  0  \{centre\}
xcell44  vbn  vcas  vdd  0  0  o44  cen  cen  0  unit
vo45  o45  0  \{centre\}
xcell45  vbn  vcas  vdd  0  0  o45  cen  cen  0  unit
vo46  o46  0  \{centre\}
xcell46  vbn  vcas  vdd  0  0  o46  cen  cen  0  unit
vo47  o47  0  \{centre\}
xcell47  vbn  vcas  vdd  0  0  o47  cen  cen  0  unit
vo48  o48  0  \{centre\}
xcell48  vbn  vcas  vdd  0  0  o48  cen  cen  0  unit
vo49  o49  0  \{centre\}
xcell49  vbn  vcas  vdd  0  0  o49  cen  cen  0  unit
vo50  o50  0  \{centre\}
xcell50  vbn  vcas  vdd  0  0  o50  cen  cen  0  unit
vo51  o51  0  \{centre\}
xcell51  vbn  vcas  vdd  0  0  o51  cen  cen  0  unit
vo52  o52  0  \{centre\}
xcell52  vbn  vcas  vdd  0  0  o52  cen  cen  0  unit
vo53  o53  0  \{centre\}
xcell53  vbn  vcas  vdd  0  0  o53  cen  cen  0  unit
vo54  o54  0  \{centre\}
xcell54  vbn  vcas  vdd  0  0  o54  cen  cen  0  unit
vo55  o55  0  \{centre\}
xcell55  vbn  vcas  vdd  0  0  o55  cen  cen  0  unit
vo56  o56  0  \{centre\}
xcell56  vbn  vcas  vdd  0  0  o56  cen  cen  0  unit
vo57  o57  0  \{centre\}
xcell57  vbn  vcas  vdd  0  0  o57  cen  cen  0  unit
vo58  o58  0  \{centre\}
xcell58  vbn  vcas  vdd  0  0  o58  cen  cen  0  unit
vo59  o59  0  \{centre\}
xcell59  vbn  vcas  vdd  0  0  o59  cen  cen  0  unit
vo60  o60  0  \{centre\}
xcell60  vbn  vcas  vdd  0  0  o60  cen  cen  0  unit
vo61  o61  0  \{centre\}
xcell61  vbn  vcas  vdd  0  0  o61  cen  cen  0  unit
vo62  o62  0  \{centre\}
xcell62  vbn  vcas  vdd  0  0  o62  cen  cen  0  unit
vo63  o63  0  \{centre\}
xcell63  vbn  vcas  vdd  0  0  o63  cen  cen  0  unit
vo64  o64  0  \{centre\}
xcell64  vbn  vcas  vdd  0  0  o64  cen  cen  0  unit
vo65  o65  0  \{centre\}
xcell65  vbn  vcas  vdd  0  0  o65  cen  cen  0  unit
vo66  o66  0  \{centre\}
xcell66  vbn  vcas  vdd  0  0  o66  cen  cen  0  unit
vo67  o67  0  \{centre\}
xcell67  vbn  vcas  vdd  0  0  o67  cen  cen  0  unit
vo68  o68  0  \{centre\}
xcell68  vbn  vcas  vdd  0  0  o68  cen  cen  0  unit
vo69  o69  0  \{centre\}
xcell69  vbn  vcas  vdd  0  0  o69  cen  cen  0  unit
vo70  o70  0  \{centre\}
xcell70  vbn  vcas  vdd  0  0  o70  cen  cen  0  unit
vo71  o71  0  \{centre\}
xcell71  vbn  vcas  vdd  0  0  o71  cen  cen  0  unit
vo72  o72  0  \{centre\}
xcell72  vbn  vcas  vdd  0  0  o72  cen  cen  0  unit
vo73  o73  0  \{centre\}
xcell73  vbn  vcas  vdd  0  0  o73  cen  cen  0  unit
vo74  o74  0  \{centre\}
xcell74  vbn  vcas  vdd  0  0  o74  cen  cen  0  unit
vo75  o75  0  \{centre\}
xcell75  vbn  vcas  vdd  0  0  o75  cen  cen  0  unit
vo76  o76  0  \{centre\}
xcell76  vbn  vcas  vdd  0  0  o76  cen  cen  0  unit
vo77  o77  0  \{centre\}
xcell77  vbn  vcas  vdd  0  0  o77  cen  cen  0  unit
vo78  o78  0  \{centre\}
xcell78  vbn  vcas  vdd  0  0  o78  cen  cen  0  unit
vo79  o79  0  \{centre\}
xcell79  vbn  vcas  vdd  0  0  o79  cen  cen  0  unit
vo80  o80  0  \{centre\}
xcell80  vbn  vcas  vdd  0  0  o80  cen  cen  0  unit
vo81  o81  0  \{centre\}
xcell81  vbn  vcas  vdd  0  0  o81  cen  cen  0  unit
vo82  o82  0  \{centre\}
xcell82  vbn  vcas  vdd  0  0  o82  cen  cen  0  unit
vo83  o83  0  \{centre\}
xcell83  vbn  vcas  vdd  0  0  o83  cen  cen  0  unit
vo84  o84  0  \{centre\}
xcell84  vbn  vcas  vdd  0  0  o84  cen  cen  0  unit
vo85  o85  0  \{centre\}
xcell85  vbn  vcas  vdd  0  0  o85  cen  cen  0  unit
vo86  o86  0  \{centre\}
xcell86  vbn  vcas  vdd  0  0  o86  cen  cen  0  unit
vo87  o87  0  \{centre\}
xcell87  vbn  vcas  vdd  0  0  o87  cen  cen  0  unit
vo88  o88  0  \{centre\}
xcell88  vbn  vcas  vdd  0  0  o88  cen  cen  0  unit
vo89  o89  0  \{centre\}
xcell89  vbn  vcas  vdd  0  0  o89  cen  cen  0  unit
vo90  o90  0  \{centre\}
xcell90  vbn  vcas  vdd  0  0  o90  cen  cen  0  unit
vo91  o91  0  \{centre\}
xcell91  vbn  vcas  vdd  0  0  o91  cen  cen  0  unit
vo92  o92  0  \{centre\}
xcell92  vbn  vcas  vdd  0  0  o92  cen  cen  0  unit
vo93  o93  0  \{centre\}
xcell93  vbn  vcas  vdd  0  0  o93  cen  cen  0  unit
vo94  o94  0  \{centre\}
xcell94  vbn  vcas  vdd  0  0  o94  cen  cen  0  unit
vo95  o95  0  \{centre\}
xcell95  vbn  vcas  vdd  0  0  o95  cen  cen  0  unit
vo96  o96  0  \{centre\}
xcell96  vbn  vcas  vdd  0  0  o96  cen  cen  0  unit
vo97  o97  0  \{centre\}
xcell97  vbn  vcas  vdd  0  0  o97  cen  cen  0  unit
vo98  o98  0  \{centre\}
xcell98  vbn  vcas  vdd  0  0  o98  cen  cen  0  unit
vo99  o99  0  \{centre\}
xcell99  vbn  vcas  vdd  0  0  o99  cen  cen  0  unit
vo100  o100  0  \{centre\}
xcell100  vbn  vcas  vdd  0  0  o100  cen  cen  0  unit
vo101  o101  0  \{centre\}
xcell101  vbn  vcas  vdd  0  0  o101  cen  cen  0  unit
vo102  o102  0  \{centre\}
xcell102  vbn  vcas  vdd  0  0  o102  cen  cen  0  unit
vo103  o103  0  \{centre\}
xcell103  vbn  vcas  vdd  0  0  o103  cen  cen  0  unit
vo104  o104  0  \{centre\}
xcell104  vbn  vcas  vdd  0  0  o104  cen  cen  0  unit
vo105  o105  0  \{centre\}
xcell105  vbn  vcas  vdd  0  0  o105  cen  cen  0  unit
vo106  o106  0  \{centre\}
xcell106  vbn  vcas  vdd  0  0  o106  cen  cen  0  unit
vo107  o107  0  \{centre\}
xcell107  vbn  vcas  vdd  0  0  o107  cen  cen  0  unit
vo108  o108  0  \{centre\}
xcell108  vbn  vcas  vdd  0  0  o108  cen  cen  0  unit
vo109  o109  0  \{centre\}
xcell109  vbn  vcas  vdd  0  0  o109  cen  cen  0  unit
vo110  o110  0  \{centre\}
xcell110  vbn  vcas  vdd  0  0  o110  cen  cen  0  unit
vo111  o111  0  \{centre\}
xcell111  vbn  vcas  vdd  0  0  o111  cen  cen  0  unit
vo112  o112  0  \{centre\}
xcell112  vbn  vcas  vdd  0  0  o112  cen  cen  0  unit
vo113  o113  0  \{centre\}
xcell113  vbn  vcas  vdd  0  0  o113  cen  cen  0  unit
vo114  o114  0  \{centre\}
xcell114  vbn  vcas  vdd  0  0  o114  cen  cen  0  unit
vo115  o115  0  \{centre\}
xcell115  vbn  vcas  vdd  0  0  o115  cen  cen  0  unit
vo116  o116  0  \{centre\}
xcell116  vbn  vcas  vdd  0  0  o116  cen  cen  0  unit
vo117  o117  0  \{centre\}
xcell117  vbn  vcas  vdd  0  0  o117  cen  cen  0  unit
vo118  o118  0  \{centre\}
xcell118  vbn  vcas  vdd  0  0  o118  cen  cen  0  unit
vo119  o119  0  \{centre\}
xcell119  vbn  vcas  vdd  0  0  o119  cen  cen  0  unit
vo120  o120  0  \{centre\}
xcell120  vbn  vcas  vdd  0  0  o120  cen  cen  0  unit
vo121  o121  0  \{centre\}
xcell121  vbn  vcas  vdd  0  0  o121  cen  cen  0  unit
vo122  o122  0  \{centre\}
xcell122  vbn  vcas  vdd  0  0  o122  cen  cen  0  unit
vo123  o123  0  \{centre\}
xcell123  vbn  vcas  vdd  0  0  o123  cen  cen  0  unit
vo124  o124  0  \{centre\}
xcell124  vbn  vcas  vdd  0  0  o124  cen  cen  0  unit
vo125  o125  0  \{centre\}
xcell125  vbn  vcas  vdd  0  0  o125  cen  cen  0  unit
vo126  o126  0  \{centre\}
xcell126  vbn  vcas  vdd  0  0  o126  cen  cen  0  unit
vo127  o127  0  \{centre\}
xcell127  vbn  vcas  vdd  0  0  o127  cen  cen  0  unit
vo128  o128  0  \{centre\}
xcell128  vbn  vcas  vdd  0  0  o128  cen  cen  0  unit
vo129  o129  0  \{centre\}
xcell129  vbn  vcas  vdd  0  0  o129  cen  cen  0  unit
vo130  o130  0  \{centre\}
xcell130  vbn  vcas  vdd  0  0  o130  cen  cen  0  unit
vo131  o131  0  \{centre\}
xcell131  vbn  vcas  vdd  0  0  o131  cen  cen  0  unit
vo132  o132  0  \{centre\}
xcell132  vbn  vcas  vdd  0  0  o132  cen  cen  0  unit
vo133  o133  0  \{centre\}
xcell133  vbn  vcas  vdd  0  0  o133  cen  cen  0  unit
vo134  o134  0  \{centre\}
xcell134  vbn  vcas  vdd  0  0  o134  cen  cen  0  unit
vo135  o135  0  \{centre\}
xcell135  vbn  vcas  vdd  0  0  o135  cen  cen  0  unit
vo136  o136  0  \{centre\}
xcell136  vbn  vcas  vdd  0  0  o136  cen  cen  0  unit
vo137  o137  0  \{centre\}
xcell137  vbn  vcas  vdd  0  0  o137  cen  cen  0  unit
vo138  o138  0  \{centre\}
xcell138  vbn  vcas  vdd  0  0  o138  cen  cen  0  unit
vo139  o139  0  \{centre\}
xcell139  vbn  vcas  vdd  0  0  o139  cen  cen  0  unit
vo140  o140  0  \{centre\}
xcell140  vbn  vcas  vdd  0  0  o140  cen  cen  0  unit
vo141  o141  0  \{centre\}
xcell141  vbn  vcas  vdd  0  0  o141  cen  cen  0  unit
vo142  o142  0  \{centre\}
xcell142  vbn  vcas  vdd  0  0  o142  cen  cen  0  unit
vo143  o143  0  \{centre\}
xcell143  vbn  vcas  vdd  0  0  o143  cen  cen  0  unit
vo144  o144  0  \{centre\}
xcell144  vbn  vcas  vdd  0  0  o144  cen  cen  0  unit
vo145  o145  0  \{centre\}
xcell145  vbn  vcas  vdd  0  0  o145  cen  cen  0  unit
vo146  o146  0  \{centre\}
xcell146  vbn  vcas  vdd  0  0  o146  cen  cen  0  unit
vo147  o147  0  \{centre\}
xcell147  vbn  vcas  vdd  0  0  o147  cen  cen  0  unit
vo148  o148  0  \{centre\}
xcell148  vbn  vcas  vdd  0  0  o148  cen  cen  0  unit
vo149  o149  0  \{centre\}
xcell149  vbn  vcas  vdd  0  0  o149  cen  cen  0  unit
vo150  o150  0  \{centre\}
xcell150  vbn  vcas  vdd  0  0  o150  cen  cen  0  unit
vo151  o151  0  \{centre\}
xcell151  vbn  vcas  vdd  0  0  o151  cen  cen  0  unit
vo152  o152  0  \{centre\}
xcell152  vbn  vcas  vdd  0  0  o152  cen  cen  0  unit
vo153  o153  0  \{centre\}
xcell153  vbn  vcas  vdd  0  0  o153  cen  cen  0  unit
vo154  o154  0  \{centre\}
xcell154  vbn  vcas  vdd  0  0  o154  cen  cen  0  unit
vo155  o155  0  \{centre\}
xcell155  vbn  vcas  vdd  0  0  o155  cen  cen  0  unit
vo156  o156  0  \{centre\}
xcell156  vbn  vcas  vdd  0  0  o156  cen  cen  0  unit
vo157  o157  0  \{centre\}
xcell157  vbn  vcas  vdd  0  0  o157  cen  cen  0  unit
vo158  o158  0  \{centre\}
xcell158  vbn  vcas  vdd  0  0  o158  cen  cen  0  unit
vo159  o159  0  \{centre\}
xcell159  vbn  vcas  vdd  0  0  o159  cen  cen  0  unit
vo160  o160  0  \{centre\}
xcell160  vbn  vcas  vdd  0  0  o160  cen  cen  0  unit
vo161  o161  0  \{centre\}
xcell161  vbn  vcas  vdd  0  0  o161  cen  cen  0  unit
vo162  o162  0  \{centre\}
xcell162  vbn  vcas  vdd  0  0  o162  cen  cen  0  unit
vo163  o163  0  \{centre\}
xcell163  vbn  vcas  vdd  0  0  o163  cen  cen  0  unit
vo164  o164  0  \{centre\}
xcell164  vbn  vcas  vdd  0  0  o164  cen  cen  0  unit
vo165  o165  0  \{centre\}
xcell165  vbn  vcas  vdd  0  0  o165  cen  cen  0  unit
vo166  o166  0  \{centre\}
xcell166  vbn  vcas  vdd  0  0  o166  cen  cen  0  unit
vo167  o167  0  \{centre\}
xcell167  vbn  vcas  vdd  0  0  o167  cen  cen  0  unit
vo168  o168  0  \{centre\}
xcell168  vbn  vcas  vdd  0  0  o168  cen  cen  0  unit
vo169  o169  0  \{centre\}
xcell169  vbn  vcas  vdd  0  0  o169  cen  cen  0  unit
vo170  o170  0  \{centre\}
xcell170  vbn  vcas  vdd  0  0  o170  cen  cen  0  unit
vo171  o171  0  \{centre\}
xcell171  vbn  vcas  vdd  0  0  o171  cen  cen  0  unit
vo172  o172  0  \{centre\}
xcell172  vbn  vcas  vdd  0  0  o172  cen  cen  0  unit
vo173  o173  0  \{centre\}
xcell173  vbn  vcas  vdd  0  0  o173  cen  cen  0  unit
vo174  o174  0  \{centre\}
xcell174  vbn  vcas  vdd  0  0  o174  cen  cen  0  unit
vo175  o175  0  \{centre\}
xcell175  vbn  vcas  vdd  0  0  o175  cen  cen  0  unit
vo176  o176  0  \{centre\}
xcell176  vbn  vcas  vdd  0  0  o176  cen  cen  0  unit
vo177  o177  0  \{centre\}
xcell177  vbn  vcas  vdd  0  0  o177  cen  cen  0  unit
vo178  o178  0  \{centre\}
xcell178  vbn  vcas  vdd  0  0  o178  cen  cen  0  unit
vo179  o179  0  \{centre\}
xcell179  vbn  vcas  vdd  0  0  o179  cen  cen  0  unit
vo180  o180  0  \{centre\}
xcell180  vbn  vcas  vdd  0  0  o180  cen  cen  0  unit
vo181  o181  0  \{centre\}
xcell181  vbn  vcas  vdd  0  0  o181  cen  cen  0  unit
vo182  o182  0  \{centre\}
xcell182  vbn  vcas  vdd  0  0  o182  cen  cen  0  unit
vo183  o183  0  \{centre\}
xcell183  vbn  vcas  vdd  0  0  o183  cen  cen  0  unit
vo184  o184  0  \{centre\}
xcell184  vbn  vcas  vdd  0  0  o184  cen  cen  0  unit
vo185  o185  0  \{centre\}
xcell185  vbn  vcas  vdd  0  0  o185  cen  cen  0  unit
vo186  o186  0  \{centre\}
xcell186  vbn  vcas  vdd  0  0  o186  cen  cen  0  unit
vo187  o187  0  \{centre\}
xcell187  vbn  vcas  vdd  0  0  o187  cen  cen  0  unit
vo188  o188  0  \{centre\}
xcell188  vbn  vcas  vdd  0  0  o188  cen  cen  0  unit
vo189  o189  0  \{centre\}
xcell189  vbn  vcas  vdd  0  0  o189  cen  cen  0  unit
vo190  o190  0  \{centre\}
xcell190  vbn  vcas  vdd  0  0  o190  cen  cen  0  unit
vo191  o191  0  \{centre\}
xcell191  vbn  vcas  vdd  0  0  o191  cen  cen  0  unit
vo192  o192  0  \{centre\}
xcell192  vbn  vcas  vdd  0  0  o192  cen  cen  0  unit
vo193  o193  0  \{centre\}
xcell193  vbn  vcas  vdd  0  0  o193  cen  cen  0  unit
vo194  o194  0  \{centre\}
xcell194  vbn  vcas  vdd  0  0  o194  cen  cen  0  unit
vo195  o195  0  \{centre\}
xcell195  vbn  vcas  vdd  0  0  o195  cen  cen  0  unit
vo196  o196  0  \{centre\}
xcell196  vbn  vcas  vdd  0  0  o196  cen  cen  0  unit
vo197  o197  0  \{centre\}
xcell197  vbn  vcas  vdd  0  0  o197  cen  cen  0  unit
vo198  o198  0  \{centre\}
xcell198  vbn  vcas  vdd  0  0  o198  cen  cen  0  unit
vo199  o199  0  \{centre\}
xcell199  vbn  vcas  vdd  0  0  o199  cen  cen  0  unit
vo200  o200  0  \{centre\}
xcell200  vbn  vcas  vdd  0  0  o200  cen  cen  0  unit

.control
op
let amps = vector(200)
let amps[0] = -i(vo1)
let amps[1] = -i(vo2)
let amps[2] = -i(vo3)
let amps[3] = -i(vo4)
let amps[4] = -i(vo5)
let amps[5] = -i(vo6)
let amps[6] = -i(vo7)
let amps[7] = -i(vo8)
let amps[8] = -i(vo9)
let amps[9] = -i(vo10)
let amps[10] = -i(vo11)
let amps[11] = -i(vo12)
let amps[12] = -i(vo13)
let amps[13] = -i(vo14)
let amps[14] = -i(vo15)
let amps[15] = -i(vo16)
let amps[16] = -i(vo17)
let amps[17] = -i(vo18)
let amps[18] = -i(vo19)
let amps[19] = -i(vo20)
let amps[20] = -i(vo21)
let amps[21] = -i(vo22)
let amps[22] = -i(vo23)
let amps[23] = -i(vo24)
let amps[24] = -i(vo25)
let amps[25] = -i(vo26)
let amps[26] = -i(vo27)
let amps[27] = -i(vo28)
let amps[28] = -i(vo29)
let amps[29] = -i(vo30)
let amps[30] = -i(vo31)
let amps[31] = -i(vo32)
let amps[32] = -i(vo33)
let amps[33] = -i(vo34)
let amps[34] = -i(vo35)
let amps[35] = -i(vo36)
let amps[36] = -i(vo37)
let amps[37] = -i(vo38)
let amps[38] = -i(vo39)
let amps[39] = -i(vo40)
let amps[40] = -i(vo41)
let amps[41] = -i(vo42)
let amps[42] = -i(vo43)
let amps[43] = -i(vo44)
let amps[44] = -i(vo45)
let amps[45] = -i(vo46)
let amps[46] = -i(vo47)
let amps[47] = -i(vo48)
let amps[48] = -i(vo49)
let amps[49] = -i(vo50)
let amps[50] = -i(vo51)
let amps[51] = -i(vo52)
let amps[52] = -i(vo53)
let amps[53] = -i(vo54)
let amps[54] = -i(vo55)
let amps[55] = -i(vo56)
let amps[56] = -i(vo57)
let amps[57] = -i(vo58)
let amps[58] = -i(vo59)
let amps[59] = -i(vo60)
let amps[60] = -i(vo61)
let amps[61] = -i(vo62)
let amps[62] = -i(vo63)
let amps[63] = -i(vo64)
let amps[64] = -i(vo65)
let amps[65] = -i(vo66)
let amps[66] = -i(vo67)
let amps[67] = -i(vo68)
let amps[68] = -i(vo69)
let amps[69] = -i(vo70)
let amps[70] = -i(vo71)
let amps[71] = -i(vo72)
let amps[72] = -i(vo73)
let amps[73] = -i(vo74)
let amps[74] = -i(vo75)
let amps[75] = -i(vo76)
let amps[76] = -i(vo77)
let amps[77] = -i(vo78)
let amps[78] = -i(vo79)
let amps[79] = -i(vo80)
let amps[80] = -i(vo81)
let amps[81] = -i(vo82)
let amps[82] = -i(vo83)
let amps[83] = -i(vo84)
let amps[84] = -i(vo85)
let amps[85] = -i(vo86)
let amps[86] = -i(vo87)
let amps[87] = -i(vo88)
let amps[88] = -i(vo89)
let amps[89] = -i(vo90)
let amps[90] = -i(vo91)
let amps[91] = -i(vo92)
let amps[92] = -i(vo93)
let amps[93] = -i(vo94)
let amps[94] = -i(vo95)
let amps[95] = -i(vo96)
let amps[96] = -i(vo97)
let amps[97] = -i(vo98)
let amps[98] = -i(vo99)
let amps[99] = -i(vo100)
let amps[100] = -i(vo101)
let amps[101] = -i(vo102)
let amps[102] = -i(vo103)
let amps[103] = -i(vo104)
let amps[104] = -i(vo105)
let amps[105] = -i(vo106)
let amps[106] = -i(vo107)
let amps[107] = -i(vo108)
let amps[108] = -i(vo109)
let amps[109] = -i(vo110)
let amps[110] = -i(vo111)
let amps[111] = -i(vo112)
let amps[112] = -i(vo113)
let amps[113] = -i(vo114)
let amps[114] = -i(vo115)
let amps[115] = -i(vo116)
let amps[116] = -i(vo117)
let amps[117] = -i(vo118)
let amps[118] = -i(vo119)
let amps[119] = -i(vo120)
let amps[120] = -i(vo121)
let amps[121] = -i(vo122)
let amps[122] = -i(vo123)
let amps[123] = -i(vo124)
let amps[124] = -i(vo125)
let amps[125] = -i(vo126)
let amps[126] = -i(vo127)
let amps[127] = -i(vo128)
let amps[128] = -i(vo129)
let amps[129] = -i(vo130)
let amps[130] = -i(vo131)
let amps[131] = -i(vo132)
let amps[132] = -i(vo133)
let amps[133] = -i(vo134)
let amps[134] = -i(vo135)
let amps[135] = -i(vo136)
let amps[136] = -i(vo137)
let amps[137] = -i(vo138)
let amps[138] = -i(vo139)
let amps[139] = -i(vo140)
let amps[140] = -i(vo141)
let amps[141] = -i(vo142)
let amps[142] = -i(vo143)
let amps[143] = -i(vo144)
let amps[144] = -i(vo145)
let amps[145] = -i(vo146)
let amps[146] = -i(vo147)
let amps[147] = -i(vo148)
let amps[148] = -i(vo149)
let amps[149] = -i(vo150)
let amps[150] = -i(vo151)
let amps[151] = -i(vo152)
let amps[152] = -i(vo153)
let amps[153] = -i(vo154)
let amps[154] = -i(vo155)
let amps[155] = -i(vo156)
let amps[156] = -i(vo157)
let amps[157] = -i(vo158)
let amps[158] = -i(vo159)
let amps[159] = -i(vo160)
let amps[160] = -i(vo161)
let amps[161] = -i(vo162)
let amps[162] = -i(vo163)
let amps[163] = -i(vo164)
let amps[164] = -i(vo165)
let amps[165] = -i(vo166)
let amps[166] = -i(vo167)
let amps[167] = -i(vo168)
let amps[168] = -i(vo169)
let amps[169] = -i(vo170)
let amps[170] = -i(vo171)
let amps[171] = -i(vo172)
let amps[172] = -i(vo173)
let amps[173] = -i(vo174)
let amps[174] = -i(vo175)
let amps[175] = -i(vo176)
let amps[176] = -i(vo177)
let amps[177] = -i(vo178)
let amps[178] = -i(vo179)
let amps[179] = -i(vo180)
let amps[180] = -i(vo181)
let amps[181] = -i(vo182)
let amps[182] = -i(vo183)
let amps[183] = -i(vo184)
let amps[184] = -i(vo185)
let amps[185] = -i(vo186)
let amps[186] = -i(vo187)
let amps[187] = -i(vo188)
let amps[188] = -i(vo189)
let amps[189] = -i(vo190)
let amps[190] = -i(vo191)
let amps[191] = -i(vo192)
let amps[192] = -i(vo193)
let amps[193] = -i(vo194)
let amps[194] = -i(vo195)
let amps[195] = -i(vo196)
let amps[196] = -i(vo197)
let amps[197] = -i(vo198)
let amps[198] = -i(vo199)
let amps[199] = -i(vo200)
let average = mean(amps)
let spread  = sqrt(mean((amps - average) ^ 2) * 200 / 199)
let relative = spread / average

* figure for CACE, as a ratio
if average gt 0
  echo \\"$&relative\\" > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
