* Probe of the windmill unit's output NOR alone, at schematic level, for its starting size.
* Two NORs with E low see complementary ideal LO edges (rise and fall of one ninth of the LO
* period) and drive 10 fF each, with no wiring. At the edge where LOP rises, QB falls and QA
* rises, so gap = QA rise - QB fall, crossing at 0.45 V (the lv NMOS switch threshold) and at
* VDD/2. run_probe_output_nor.sh fills in CORNER, WN, WP and PERIOD.
.lib cornerMOSlv.lib CORNER
.subckt onor LO E Q VDD VSS
XN0 Q LO VSS VSS sg13_lv_nmos w=WNu l=0.13u
XN1 Q E VSS VSS sg13_lv_nmos w=WNu l=0.13u
XP0 c1 E VDD VDD sg13_lv_pmos w=WPu l=0.13u
XP1 Q LO c1 VDD sg13_lv_pmos w=WPu l=0.13u
.ends
VDD VDD 0 1.2
.param T=PERIOD tr={T/9}
VP LOP 0 PULSE(0 1.2 0 {tr} {tr} {T/2-tr} {T})
VM LOM 0 PULSE(1.2 0 0 {tr} {tr} {T/2-tr} {T})
X1 LOM 0 QA VDD 0 onor
X2 LOP 0 QB VDD 0 onor
C1 QA 0 10f
C2 QB 0 10f
.control
set num_threads=1
tran 0.2p 2n
meas tran fall45 WHEN v(QB)=0.45 FALL=2
meas tran rise45 WHEN v(QA)=0.45 RISE=2
meas tran fall60 WHEN v(QB)=0.6 FALL=2
meas tran rise60 WHEN v(QA)=0.6 RISE=2
let gap45 = (rise45 - fall45) * 1e12
let gap60 = (rise60 - fall60) * 1e12
echo "RESULT $&gap45 $&gap60"
.endc
.end
