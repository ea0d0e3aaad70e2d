* idd_signal: supply current of the whole macro with a 1 kHz tone at lp, nominal code
.include ../spice/biquad_lp.spice
.include fixture.spice

* nominal code 27
.param b0=1 b1=1 b2=0 b3=1 b4=1 b5=0

* tone at lp in mVpp, whose half is the source's peak because the passband gain is 0 dB
.param lp_mvpp=400
.csparam lp_mvpp_set = {lp_mvpp}
.csparam vdd_final = {vdd}

* The vcm filter's bypass releases 1 to 2 ms after power-up. Idle is read from 2.4 to 2.9 ms,
* the tone starts at 3 ms and is read over the whole periods from 4 to 5 ms.
vdd vdd 0 pwl(0 0 10u {vdd})
vtone src vcm dc 0 sin(0 {lp_mvpp*0.5e-3} 1k 3m)

.control
set num_threads=1
* Trapezoidal integration rings on i(vdd) from step to step at slow, so use gear.
option method=gear
save i(vdd) v(lp) v(xdut.xref.release) @m.xdut.xref.xm_pass.msky130_fd_pr__pfet_01v8_lvt[id]
tran 1u 5m 0 1u
let rail = @m.xdut.xref.xm_pass.msky130_fd_pr__pfet_01v8_lvt[id]
let half = 0.5*vdd_final

* A failed meas keeps the old value, so each starts where no check passes.
let t_release = 1
let idd_idle = 1
let idd_tone = 1
let idd_low = 1
let rail_idle = -1
let rail_tone = -1
let lp_max = -1
let lp_min = 1
meas tran t_release when v(xdut.xref.release)=$&half rise=1
meas tran idd_idle avg i(vdd) from=2.4m to=2.9m
meas tran idd_tone avg i(vdd) from=4m to=5m
meas tran idd_low min i(vdd) from=4m to=5m
meas tran rail_idle avg rail from=2.4m to=2.9m
meas tran rail_tone avg rail from=4m to=5m
meas tran lp_max max v(lp) from=4m to=5m
meas tran lp_min min v(lp) from=4m to=5m

let lp_out_mvpp = (lp_max - lp_min)*1e3
let swing_error = abs(lp_out_mvpp - lp_mvpp_set)
let swing_limit = 0.03*lp_mvpp_set + 1
if t_release < 2.4e-3 & idd_idle < 0 & idd_tone < 0 & idd_low < 0 & rail_idle > 0 & rail_tone > 0 & lp_min > 0 & lp_max > lp_min
  if swing_error < swing_limit
    let release_ms = t_release*1e3
    let idd_idle_ua = -idd_idle*1e6
    let idd_signal_ua = -idd_tone*1e6
    let idd_peak_ua = -idd_low*1e6
    let vinv_idle_ua = rail_idle*1e6
    let vinv_signal_ua = rail_tone*1e6
    echo "release_ms = $&release_ms"
    echo "lp_out_mvpp = $&lp_out_mvpp"
    echo "idd_idle_ua = $&idd_idle_ua"
    echo "idd_signal_ua = $&idd_signal_ua"
    echo "idd_peak_ua = $&idd_peak_ua"
    echo "vinv_idle_ua = $&vinv_idle_ua"
    echo "vinv_signal_ua = $&vinv_signal_ua"

    * share of the excess over idle drawn through the vinv rail, where there is an excess to share
    let excess_ua = idd_signal_ua - idd_idle_ua
    if excess_ua > 0.5
      let vinv_share_pct = 100*(vinv_signal_ua - vinv_idle_ua)/excess_ua
      echo "vinv_share_pct = $&vinv_share_pct"
    end
  else
    echo "idd_signal: lp swings $&lp_out_mvpp mVpp, not $&lp_mvpp_set, no current printed"
  end
else
  echo "idd_signal: a measure failed or the vcm filter released late, no current printed"
end
.endc
.end
