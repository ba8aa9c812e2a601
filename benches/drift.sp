ODILA trim drift at 1 mA and VIN 1.8 V: calibrated at one temperature extreme, run at the other
.include ../cells/odila_analog.spice
.include include/run_controls.sp
.param vdd=1.8

.include include/supply.sp

* REGULATOR, LOOP CLOSED
Xdut vin 0 vout fb fb vref ibias t0 t1 t2 t3 t4 cal calb on ss strobe cmp limit rel0 rel1 rel2 rel3 lvl odila_analog
Xcontrols vin 0 t0 t1 t2 t3 t4 cal calb on ss strobe rel0 rel1 rel2 rel3 lvl run_controls

* OUTPUT
* 1.2 kOhm draws 1 mA at 1.2 V and lets the output rest at 0 V during calibration
Rload vout 0 1.2k

.control
option num_threads=1

* CASES
* Vectors made before the first run sit in the constants plot and stay visible after every run.
let temps = vector(2)
let temps[0] = -40
let temps[1] = 85
let codes = vector(2)
let errors = vector(4)
let bias_vgs = vector(2)
let ranges = vector(2)
let range_index = 0
let vout_code_0 = 0
let cal_index = 0
let run_index = 0
let code = 0
let weight = 16
let value = 0

* CALIBRATION AT EACH EXTREME
* Every reset reloads the deck's own temperature, so option temp follows each reset.
repeat 2
  * successive approximation
  alterparam cal_level = 1
  alterparam b0 = 0
  alterparam b1 = 0
  alterparam b2 = 0
  alterparam b3 = 0
  alterparam b4 = 0
  let code = 0
  let weight = 16
  * MSB first, from 10000
  foreach bit b4 b3 b2 b1 b0
    alterparam $bit = 1
    reset
    let value = temps[cal_index]
    option temp = $&value
    op
    if v(xdut.out) > v(xdut.mir)
      let code = code + weight
    else
      alterparam $bit = 0
    end
    let weight = weight/2
  end
  let codes[cal_index] = code

  * run at both extremes
  alterparam cal_level = 0
  let run_index = 0
  repeat 2
    reset
    let value = temps[run_index]
    option temp = $&value
    op
    let errors[2*cal_index + run_index] = 1000*abs(v(vout) - 1.2)
    let bias_vgs[run_index] = v(ibias)
    let run_index = run_index + 1
  end
  let cal_index = cal_index + 1
end

* CODE RANGE AT EACH EXTREME
* The output moved from code 0 to code 31 in run gives the value of the whole code range.
alterparam cal_level = 0
repeat 2
  foreach bit b0 b1 b2 b3 b4
    alterparam $bit = 0
  end
  reset
  let value = temps[range_index]
  option temp = $&value
  op
  let vout_code_0 = v(vout)
  foreach bit b0 b1 b2 b3 b4
    alterparam $bit = 1
  end
  reset
  option temp = $&value
  op
  let ranges[range_index] = 1000*abs(v(vout) - vout_code_0)
  let range_index = range_index + 1
end

* FIGURES
let code_range_cold_mv = ranges[0]
let code_range_hot_mv = ranges[1]
let code_value_change_pct = 100*(code_range_hot_mv/code_range_cold_mv - 1)
let code_cold = codes[0]
let code_hot = codes[1]
let same_cold_mv = errors[0]
let drift_cold_to_hot_mv = errors[1]
let drift_hot_to_cold_mv = errors[2]
let same_hot_mv = errors[3]
let drift_error_mv = drift_cold_to_hot_mv
if drift_hot_to_cold_mv > drift_cold_to_hot_mv
  let drift_error_mv = drift_hot_to_cold_mv
end

* TEMPERATURE CHECK
let bias_shift_mv = 1000*(bias_vgs[0] - bias_vgs[1])
* The bias stack's VGS falls by about 200 mV from -40 C to 85 C. Without that shift the
* temperature never changed, so the figures are withheld.
if bias_shift_mv > 30
  print drift_error_mv drift_cold_to_hot_mv drift_hot_to_cold_mv same_cold_mv same_hot_mv
  print code_cold code_hot
  print code_range_cold_mv code_range_hot_mv code_value_change_pct
else
  echo "error: the bias VGS did not move with the temperature"
end
.endc
.end
