* Bootstrapped NMOS sampling switches, sample high tracks
.subckt sampler vinp vinn topp topn sample vdd vss

* SAMPLE INVERTER
xinvn sampleb sample vss vss sg13_lv_nmos w=0.6u l=0.13u       $ drives the gate and well pull-downs
xinvp sampleb sample vdd vdd sg13_lv_pmos w=1.2u l=0.13u       $ twice xinvn for even edges

* SWITCHES
xp vinp topp sample sampleb vdd vss sampler_switch
xn vinn topn sample sampleb vdd vss sampler_switch
.ends sampler

.subckt sampler_switch vin top sample sampleb vdd vss

* SWITCH AND BOOT
xsw top gate vin well sg13_lv_nmos w=5u l=0.13u ng=2          $ Ron 220 ohm at slow and vin = 1.0 V, shared drain on the plate
xin well gate vin well sg13_lv_nmos w=1u l=0.13u              $ boot bottom onto vin in track
xboot boot well cap_cmim w=14u l=14u                          $ 290 fF, so charge sharing costs the gate about 0.1 V
xwelldn well sampleb vss vss sg13_lv_nmos w=0.5u l=0.13u      $ boot bottom and well to vss in hold

* The switch, its bottom-plate follower and xhold sit in an isolated p-well
* tied to the boot bottom, so the gate never sees vdd + vin against its body.
xwellbox well vdd vss isolbox w=7u l=5u                       $ holds xsw, xin and xhold

* CHARGE AND GATE DRIVE
xchg boot gate vdd boot sg13_lv_pmos w=1u l=0.13u             $ charges the boot top in a static hold
xon gate control boot boot sg13_lv_pmos w=0.5u l=0.13u        $ weak, so the pull-down outruns it at the hold edge
xoff control gate boot boot sg13_lv_pmos w=0.5u l=0.13u       $ turns xon off as the gate falls
xlink control sample well vss sg13_lv_nmos w=1u l=0.13u       $ must overcome xoff at track start
xhold control gate well well sg13_lv_nmos w=0.5u l=0.13u      $ holds xon on when vin nears vdd

* GATE PULL-DOWN
xcas gate vdd middle middle sg13_lv_nmos w=3u l=0.13u         $ holds xpd's drain below vdd
xpd middle sampleb vss vss sg13_lv_nmos w=3u l=0.13u          $ sets the aperture delay
xmidbox middle vdd vss isolbox w=5u l=5u                      $ own well keeps xcas drain-to-body under 1.65 V

* WIRING ESTIMATES
xwgate gate vss cparasitic c=2f
xwboot boot vss cparasitic c=2f
xwwell well vss cparasitic c=2f
.ends sampler_switch
