* core_loop loop gain of pga_core alone as a unity-gain follower
.include $ROOT/circuits/pga_core.spice

* two copies, one for the voltage and one for the current injection, each with
* its probe between the sense output vo and the op-amp input fb
xvolt inpv fbv vov outv 0 vdd vdd 0 pga_core
vprobev fbv vov dc 0 ac 1
rsrcv src inpv 1k
cloadv outv 0 2p

xcurr inpc fbc voc outc 0 vdd vdd 0 pga_core
vprobec fbc voc dc 0 ac 0
iprobec 0 fbc dc 0 ac 1
rsrcc src inpc 1k
cloadc outc 0 2p

vvdd vdd 0 {vdd}
vsrc src 0 dc 0.3

.control
set num_threads=1
save v(vov) v(fbv) i(vprobec)
ac dec 40 1 1g

* Middlebrook's combination of the two injections
let tv = -v(vov)/v(fbv)
let ti = i(vprobec)/(1 - i(vprobec))
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tloop_db = db(tloop)
let tloop_deg = 180/pi*cph(tloop)
meas ac unity when tloop_db=0 fall=1
meas ac phase_unity find tloop_deg at=unity
meas ac gain1hz_db find tloop_db at=1
let pm_deg = 180 + phase_unity
let unity_mhz = unity/1e6
echo "pm_deg = $&pm_deg"
echo "unity_mhz = $&unity_mhz"
echo "dc_gain_db = $&gain1hz_db"
.endc
.end
