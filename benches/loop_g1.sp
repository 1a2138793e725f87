* loop_g1 loop gain with a Tian probe at every code
.include $ROOT/circuits/pga_top.spice

* two copies, one for the voltage and one for the current injection, each with
* its probe between the sense output fbs and the op-amp input fbx
xvolt vdd vss 0 inpv outv g1 g0 0 fbsv fbxv pga_top
vprobev fbxv fbsv dc 0 ac 1
rsrcv src inpv 1k
cloadv outv 0 2p

xcurr vdd vss 0 inpc outc g1 g0 0 fbsc fbxc pga_top
vprobec fbxc fbsc dc 0 ac 0
iprobec 0 fbxc dc 0 ac 1
rsrcc src inpc 1k
cloadc outc 0 2p

vvdd vdd 0 {vdd}
vvss vss 0 0
* gain bits follow vdd, set by the code levels below
bg1 g1 0 v = v(vdd)*v(code1)
bg0 g0 0 v = v(vdd)*v(code0)
vcode1 code1 0 0
vcode0 code0 0 0
vsrc src 0 dc 0.3

.control
set num_threads=1

* codes 00, 01, 10, 11 (gains 1, 2, 4, 8), one run each, with their inputs
compose codes_g1 values 0 0 1 1
compose codes_g0 values 0 1 0 1
compose codes_in values 0.3 0.175 0.15 0.1
let pm_all = vector(4)
let dc_gain_db = vector(1)
let unity_g1_mhz = vector(1)
let index = 0
while index < 4
  let g1_level = codes_g1[index]
  let g0_level = codes_g0[index]
  let in_level = codes_in[index]
  alter vcode1 dc = $&g1_level
  alter vcode0 dc = $&g0_level
  alter vsrc dc = $&in_level
  ac dec 40 1 1g

  * Middlebrook's combination of the two injections
  let tv = -v(fbsv)/v(fbxv)
  let ti = i(vprobec)/(1 - i(vprobec))
  let tloop = (tv*ti - 1)/(tv + ti + 2)
  let tloop_db = db(tloop)
  let tloop_deg = 180/pi*cph(tloop)
  meas ac unity when tloop_db=0 fall=1
  meas ac phase_unity find tloop_deg at=unity
  let pm_all[index] = 180 + phase_unity
  if index = 0
    meas ac gain1hz_db find tloop_db at=1
    let dc_gain_db[0] = gain1hz_db
    let unity_g1_mhz[0] = unity/1e6
  end
  let index = index + 1
end

let pm_deg = pm_all[0]
let pm_g2_deg = pm_all[1]
let pm_g4_deg = pm_all[2]
let pm_g8_deg = pm_all[3]
let pm_min_deg = vecmin(pm_all)
echo "pm_deg = $&pm_deg"
echo "pm_g2_deg = $&pm_g2_deg"
echo "pm_g4_deg = $&pm_g4_deg"
echo "pm_g8_deg = $&pm_g8_deg"
echo "pm_min_deg = $&pm_min_deg"
echo "dc_gain_db = $&dc_gain_db"
echo "unity_g1_mhz = $&unity_g1_mhz"
.endc
.end
