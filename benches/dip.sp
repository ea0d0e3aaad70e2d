* recovery of vcm from supply dips and sags, ena high, bias_gen and inv_bias

* four disturbances with 10 us edges, each read 3 ms after vdd is back and
* followed by 1.2 ms more before the next, so the filter's timer can run out
.param edge = 10u
.param start1 = 0.2m
.param back1 = {start1 + 50u + 2*edge}
.param start2 = {back1 + 4.2m}
.param back2 = {start2 + 50u + 2*edge}
.param start3 = {back2 + 4.2m}
.param back3 = {start3 + 5m + 2*edge}
.param start4 = {back3 + 4.2m}
.param back4 = {start4 + 5m + 2*edge}
.csparam start1 = {start1}
.csparam start2 = {start2}
.csparam start3 = {start3}
.csparam start4 = {start4}
.csparam back1 = {back1}
.csparam back2 = {back2}
.csparam back3 = {back3}
.csparam back4 = {back4}
.csparam vdd_final = {vdd}

* supply through a source resistance: to 0.3 and 0.5 V for 50 us, to 0.7 and 0.9 V for 5 ms
vsupply vdd_source 0 dc {vdd} pwl(0 {vdd}
+ {start1} {vdd} {start1+edge} 0.3 {back1-edge} 0.3 {back1} {vdd}
+ {start2} {vdd} {start2+edge} 0.5 {back2-edge} 0.5 {back2} {vdd}
+ {start3} {vdd} {start3+edge} 0.7 {back3-edge} 0.7 {back3} {vdd}
+ {start4} {vdd} {start4+edge} 0.9 {back4-edge} 0.9 {back4} {vdd})
rsupply vdd_source vdd 10

* ena held high by a CMOS driver on the same rail, so it sags with vdd
xdrive_p ena_source 0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_n ena_source 0 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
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
save v(vcm) i(vsense) v(xinv.release) v(xinv.trip) v(xinv.reference)

* operating point at the corner's supply; vectors die with their plot, so keep it in variables
op
let vcm_op = v(vcm)
let ibias_op = i(vsense)
set vcm_op = $&vcm_op
set ibias_op = $&ibias_op

if ibias_op > 0.1e-6
  let ibias_op_ua = ibias_op*1e6
  echo "vcm_op_v = $&vcm_op"
  echo "ibias_op_ua = $&ibias_op_ua"

  let tstop = back4 + 3.05e-3
  tran 1u $&tstop 0 1u
  let vcm_op = $vcm_op
  let ibias_op = $ibias_op
  let half = 0.5*vdd_final
  let held = v(xinv.reference) - v(xinv.trip)

  let worst_mv = -1
  let all_good = 1
  foreach k 1 2 3 4
    let t_start = start{$k}
    let t_back = back{$k}
    let t_read = t_back + 3e-3

    * A failed meas keeps the old value, so each starts where it cannot pass.
    let vcm_read = -1
    let ibias_read = -1
    let held_read = -1
    let release_read = -1
    let release_low = 10*vdd_final
    let release_low_back = 10*vdd_final
    meas tran vcm_read find v(vcm) at=$&t_read
    meas tran ibias_read find i(vsense) at=$&t_read
    meas tran held_read find held at=$&t_read
    meas tran release_read find v(xinv.release) at=$&t_read
    meas tran release_low min v(xinv.release) from=$&t_start to=$&t_read
    meas tran release_low_back min v(xinv.release) from=$&t_back to=$&t_read

    if vcm_read < 0 | ibias_read < 0
      echo "dip {$k}: no reading of vcm or the bias current"
      let all_good = 0
    else
      let error_mv = abs(vcm_read - vcm_op)*1e3
      let ibias_pct = (ibias_read - ibias_op)/ibias_op*100
      let held_mv = held_read*1e3
      echo "dip{$k}_error_mv = $&error_mv"
      echo "dip{$k}_ibias_pct = $&ibias_pct"
      echo "dip{$k}_held_mv = $&held_mv"
      if error_mv > worst_mv
        let worst_mv = error_mv
      end
      if abs(ibias_pct) > 2
        echo "dip {$k}: the bias current is not back within 2 % at the reading"
        let all_good = 0
      end
    end

    * The release must go low and then come up through the timer: one that
    * merely rides up vdd's edge is still high when vdd is back.
    if release_low >= half
      echo "dip {$k}: the release never fell under half of vdd"
      let all_good = 0
    else
      if release_low_back >= half
        echo "dip {$k}: the release last rose before vdd was back"
        let all_good = 0
      else
        if release_read <= half
          echo "dip {$k}: the release is low at the reading"
          let all_good = 0
        else
          let t_rise = -1
          meas tran t_rise when v(xinv.release)=$&half rise=last from=$&t_back to=$&t_read
          if t_rise > t_back
            let release_us = (t_rise - t_back)*1e6
            echo "dip{$k}_release_us = $&release_us"
            * The timer takes 1 to 2 ms from empty, so an earlier rise means it was never emptied.
            if release_us < 500
              echo "dip {$k}: the release rose sooner than the timer runs from empty"
              let all_good = 0
            end
          else
            echo "dip {$k}: no rise of the release found after vdd was back"
            let all_good = 0
          end
        end
      end
    end
  end

  if all_good = 1 & worst_mv >= 0
    let vcm_error_mv = worst_mv
    echo "vcm_error_mv = $&vcm_error_mv"
  else
    echo "a check failed: no vcm_error_mv"
  end
else
  echo "no running bias at the operating point: no figures"
end
.endc

.end
