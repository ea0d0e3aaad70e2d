Rx1 and Rz of the filter resistor leaf and their ratio, from a small DC drive about the common-mode level

* both strings driven from ref +/- drive, each end through its own ammeter
Vref ref 0 {0.45*vdd}
Vdrive high ref dc 0
Edrive low ref high ref -1
Vx high x dc 0
Vlp low lp dc 0
Vbp high bp dc 0
Vvcm low vcm dc 0
Xdut x lp bp vcm 0 filter_res

.control
set num_threads=1
save vx#branch vbp#branch
dc vdrive -25m 25m 5m

* A failed meas keeps the old value, so each starts at zero and a zero prints nothing.
let ix_high = 0
let ix_low = 0
let iz_high = 0
let iz_low = 0
meas dc ix_high find i(vx) at=25m
meas dc ix_low find i(vx) at=-25m
meas dc iz_high find i(vbp) at=25m
meas dc iz_low find i(vbp) at=-25m

let dix = ix_high - ix_low
let diz = iz_high - iz_low
if ix_high ne 0 and ix_low ne 0 and dix > 0
  let rx1_kohm = 0.1/dix/1e3
  echo "rx1_kohm = $&rx1_kohm"
end
if iz_high ne 0 and iz_low ne 0 and diz > 0
  let rz_kohm = 0.1/diz/1e3
  echo "rz_kohm = $&rz_kohm"
end
if ix_high ne 0 and ix_low ne 0 and dix > 0 and iz_high ne 0 and iz_low ne 0 and diz > 0
  let ratio = dix/diz
  echo "ratio = $&ratio"
end
.endc
.end
