* one supply dip or train of sags, or ena rising inside a sag, bias_gen and inv_bias

* depth and width of the flat part; count sags of the same shape, period apart
.param depth = 0.5
.param width = 50u
.param count = 1
.param period = 50m
* ena_lead above zero starts with ena low and raises it that long before vdd is back
.param ena_lead = 0
.param edge = 10u
.param start = 0.2m
.param back = {start + (count - 1)*period + width + 2*edge}
.param ena_off = {ena_lead > 0 ? vdd : 0}
.csparam depth = {depth}
.csparam width = {width}
.csparam count = {count}
.csparam period = {period}
.csparam start = {start}
.csparam back = {back}
.csparam edge = {edge}
.csparam ena_lead = {ena_lead}
.csparam vdd_final = {vdd}

* supply through a source resistance; the pulse's delay and edges frame each sag
vsupply vdd_source 0 dc {vdd} pulse({vdd} {depth} {start} {edge} {edge} {width} {period})
rsupply vdd_source vdd 10

* ena from a CMOS driver on the same rail; its input is high only while ena is held low
vena_in ena_in 0 dc 0 pwl(0 {ena_off} {back - ena_lead} {ena_off} {back - ena_lead + 10n} 0)
xdrive_p ena_source ena_in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_n ena_source ena_in 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
rena ena_source ena 1k

xbias vdd 0 ena nbias bias_gen
xinv vdd 0 ena nbias vinv vcm inv_bias

* nbias loads: twelve unit sinks of the conveyor, one of them measured
xunit_sense sense_drain nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsense vdd sense_drain 0
xunit1 vdd nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit2 vdd nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit3 vdd nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit4 vdd nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit5 vdd nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit6 vdd nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit7 vdd nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit8 vdd nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit9 vdd nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit10 vdd nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit11 vdd nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vinv load: six unit inverters at their trip point, about 12 uA at tt
.subckt unit_inverter rail vss
xn trip trip vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp trip trip rail rail sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends
xea1 vinv 0 unit_inverter
xea2 vinv 0 unit_inverter
xea3 vinv 0 unit_inverter
xea4 vinv 0 unit_inverter
xea5 vinv 0 unit_inverter
xea6 vinv 0 unit_inverter

* vcm load: Rz, the banks' off plates and the pin
rz vcm 0 1.4meg
cvcm vcm 0 5p

.control
set num_threads=1
* The filter node is held by a few pS at most, which the default gmin would swamp.
option gmin=1e-15
* Trapezoidal integration rings on i(vsense) here, so use gear.
option method=gear
save v(vcm) i(vsense) v(xinv.release)

* operating point at the corner's supply with ena high; the transient starts from
* its own, with ena low when ena_lead is set
op
let vcm_op = v(vcm)
let ibias_op = i(vsense)
set vcm_op = $&vcm_op
set ibias_op = $&ibias_op

if ibias_op > 0.1e-6
  let width_us = width*1e6
  let period_ms = period*1e3
  let ena_lead_us = ena_lead*1e6
  echo "depth_v = $&depth"
  echo "width_us = $&width_us"
  echo "sag_count = $&count"
  echo "period_ms = $&period_ms"
  echo "ena_lead_us = $&ena_lead_us"
  let ibias_op_ua = ibias_op*1e6
  echo "vcm_op_v = $&vcm_op"
  echo "ibias_op_ua = $&ibias_op_ua"

  let tstop = back + 3.05e-3
  tran 1u $&tstop 0 1u
  let t_read = back + 3e-3
  let vcm_op = $vcm_op
  let ibias_op = $ibias_op
  let half = 0.5*vdd_final

  * A failed meas keeps the old value, so each starts where it cannot pass.
  let vcm_read = -1
  let ibias_read = -1
  let release_read = -1
  let release_low = 10*vdd_final
  let release_low_back = 10*vdd_final
  meas tran vcm_read find v(vcm) at=$&t_read
  meas tran ibias_read find i(vsense) at=$&t_read
  meas tran release_read find v(xinv.release) at=$&t_read
  meas tran release_low min v(xinv.release) from=$&start to=$&t_read
  meas tran release_low_back min v(xinv.release) from=$&back to=$&t_read

  * Awake inside the sag means running when vdd starts back up: both above 10 % of
  * their operating-point values, where ena low leaves them under 1 %.
  if ena_lead > 0
    let t_up = back - edge
    let vcm_up = -1
    let ibias_up = -1
    meas tran vcm_up find v(vcm) at=$&t_up
    meas tran ibias_up find i(vsense) at=$&t_up
    let vcm_up_v = vcm_up
    let ibias_up_ua = ibias_up*1e6
    let woke = 0
    if vcm_up > 0.1*vcm_op & ibias_up > 0.1*ibias_op
      let woke = 1
    end
    echo "vcm_up_v = $&vcm_up_v"
    echo "ibias_up_ua = $&ibias_up_ua"
    echo "woke = $&woke"
  end

  if vcm_read < 0 | ibias_read < 0
    echo "no reading of vcm or the bias current: no vcm_error_mv"
  else
    let vcm_error_mv = abs(vcm_read - vcm_op)*1e3
    let ibias_pct = (ibias_read - ibias_op)/ibias_op*100
    let bias_back = 0
    if abs(ibias_pct) <= 2
      let bias_back = 1
    end

    * the release must fall, then rise through the timer after vdd is back
    let release_seen = 0
    if release_low < half & release_low_back < half & release_read > half
      let t_rise = -1
      meas tran t_rise when v(xinv.release)=$&half rise=last from=$&back to=$&t_read
      * The timer takes 1 to 2 ms from empty, so an earlier rise means it was never emptied.
      if t_rise > back + 0.5e-3
        let release_seen = 1
      end
      if t_rise > back
        let release_us = (t_rise - back)*1e6
        echo "release_us = $&release_us"
      end
    end

    echo "ibias_pct = $&ibias_pct"
    echo "bias_back = $&bias_back"
    echo "release_seen = $&release_seen"
    echo "vcm_error_mv = $&vcm_error_mv"
  end
else
  echo "no running bias at the operating point: no figures"
end
.endc

.end
