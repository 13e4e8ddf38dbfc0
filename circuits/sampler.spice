* Bootstrapped NMOS sampling switches, sample high tracks
.subckt sampler vinp vinn topp topn sample vdd vss

* SAMPLE INVERTER
xinvn sampleb sample vss vss sg13_lv_nmos w=0.6u l=0.13u       $ drives the gate and well pull-downs
xinvp sampleb sample vdd vdd sg13_lv_pmos w=1.2u l=0.13u       $ twice xinvn for even edges

* INPUT RESERVOIRS
* The source holds the input common mode only through high impedance, so the
* switches' turn-off charge has nowhere to go but the inputs. Without these
* it pulled both inputs 0.55 V down and reopened the off switch.
xresp vinp vss cap_cmim w=18u l=18u                           $ 480 fF, kick about 20 mV
xresn vinn vss cap_cmim w=18u l=18u

* HOLD BIAS DELAYS
xd1n late1 sampleb vss vss sg13_lv_nmos w=0.3u l=1u
xd1p late1 sampleb vdd vdd sg13_lv_pmos w=0.6u l=1u
xd2n late2 late1 vss vss sg13_lv_nmos w=0.3u l=1u             $ late2 about 1 ns after sampleb
xd2p late2 late1 vdd vdd sg13_lv_pmos w=0.6u l=1u
xd3n late3 late2 vss vss sg13_lv_nmos w=0.3u l=0.5u
xd3p late3 late2 vdd vdd sg13_lv_pmos w=0.6u l=0.5u
xd4n late4 late3 vss vss sg13_lv_nmos w=0.3u l=0.5u           $ pump falls after xclamp is off
xd4p late4 late3 vdd vdd sg13_lv_pmos w=0.6u l=0.5u

* NEGATIVE HOLD BIAS
* In hold both gates are pulled to neg, which xclamp holds at vss while the
* gates discharge and pump then kicks to about -0.2 V. An off switch with an
* input at 0 V then sees Vgs = -0.2 V, not 0. Leakage into neg (mostly gate
* tunnelling of xcas and xpd and the off xon) lifts it by about 0.14 V over a
* conversion at fast, and the track phase resets it.
xreln release late2 neg neg sg13_lv_nmos w=0.15u l=0.13u      $ release swings vdd to neg, so xclamp is off in hold
xrelp release late2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u      $ minimum, leaks into neg
xclamp vss release neg neg sg13_lv_nmos w=2u l=0.13u          $ sinks the gate charge at the hold edge
xpumpn pump late4 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpumpp pump late4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpump neg pump cap_cmim w=12u l=12u                           $ 210 fF
xnegcap neg vss cap_cmim w=24u l=24u                          $ 850 fF, sets the kick and the drift
* The drawn well is 9.76 um long, since its five devices stand in one row
* between the ring and the tracks (was 4 um).
xnegbox neg vdd vss isolbox w=6u l=9.76u                      $ holds xreln, xclamp and both xpd

* SWITCHES
xp vinp topp sample sampleb neg vdd vss sampler_switch
xn vinn topn sample sampleb neg vdd vss sampler_switch
.ends sampler

.subckt sampler_switch vin top sample sampleb neg vdd vss

* SWITCH AND BOOT
* The switch alone, extracted, is 257 ohm at slow and vin = 1.0 V (241 ohm at
* 0.5 V), from a 20 uA step into the plate in track. With the drivers the
* track time constant is 1.45 ns on the 4.07 pF plate at slow, or 357 ohm
* (ron_ohm of the model bench). The boot charges to vdd in hold, and sharing
* with the extracted gate wiring costs 0.16 to 0.18 V of it at slow (0.20 to
* 0.22 V at tt) as track starts. That is nearly all of the boot's loss by the
* sampling edge (boot_v of the adc bench, 0.91 V at slow).
xsw top gate vin well sg13_lv_nmos w=5u l=0.13u ng=2          $ switch alone 257 ohm at slow, shared drain on the plate
xin well gate vin well sg13_lv_nmos w=1u l=0.13u              $ boot bottom onto vin in track
xboot boot well cap_cmim w=14u l=14u                          $ 290 fF, charge sharing 0.16 to 0.18 V at slow
xwelldn well sampleb vss vss sg13_lv_nmos w=0.5u l=0.13u      $ boot bottom and well to vss in hold

* The switch, its bottom-plate follower and xhold sit in an isolated p-well
* tied to the boot bottom, so the gate never sees vdd + vin against its body.
* The drawn well is 8.7 um long to hold the three devices and the well tie in
* one row (was 5 um).
xwellbox well vdd vss isolbox w=7u l=8.7u                     $ holds xsw, xin and xhold

* CHARGE AND GATE DRIVE
xchg boot gate vdd boot sg13_lv_pmos w=1u l=0.13u             $ charges the boot top in a static hold
xon gate control boot boot sg13_lv_pmos w=0.2u l=0.13u        $ weak, so the pull-down outruns it, and leaks little into neg
xoff control gate boot boot sg13_lv_pmos w=0.5u l=0.13u       $ turns xon off as the gate falls
* With the drawn wiring on gate and control (about 9 and 8 fF) a 1 um xlink
* lost the track start to xoff at slow and the switch stayed open.
xlink control sample well vss sg13_lv_nmos w=2u l=0.13u       $ must overcome xoff at track start
xhold control gate well well sg13_lv_nmos w=0.5u l=0.13u      $ holds xon on when vin nears vdd

* GATE PULL-DOWN
xcas gate vdd middle middle sg13_lv_nmos w=1u l=0.13u         $ holds xpd's drain below vdd
xpd middle sampleb neg neg sg13_lv_nmos w=1u l=0.13u          $ sets the aperture delay, 0.3 ns to 0.5 V at slow
xmidbox middle vdd vss isolbox w=5u l=5.17u                   $ own well keeps xcas drain-to-body under 1.65 V, 5.17 um to fit its tie (was 5)
.ends sampler_switch
