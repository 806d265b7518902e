stack history deck: one input fall of a negative-unate group from the DC operating point
* ---------------------------------------------------------------------------
* stack_history_hand.sp : input fall from the operating point
* ---------------------------------------------------------------------------
* The test fills every marker between percent signs before the run, each stated
* once. Times are in ps, the load in fF and thresholds as shares of the supply.
* The input is held high from the operating point until its one falling ramp,
* so the inner nodes of a stack start from their DC levels rather than from the
* charge that an earlier edge leaves behind.

%MODELS%
%OPTIONS%
.include %NETLIST%

* ---------------------------------------------------------------------------
* Supplies and sources
* ---------------------------------------------------------------------------

* side inputs at the state of the timing group
vsupply vdd 0 {vdd}
%SIDES%

* straight full-swing ramp, so the slew is its share between the slew thresholds
.param edge=%EDGE_PS%p ramp=%RAMP_PS%p
vin in 0 pwl(0 {vdd} {edge} {vdd} {edge+ramp} 0)

* ---------------------------------------------------------------------------
* Cell and load
* ---------------------------------------------------------------------------

%DUT%
cload out 0 %LOAD_FF%f

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

.control
set num_threads=1
tran %STEP_PS%p %STOP_PS%p

let history_supply = @vsupply[dc]
let level_input    = %INPUT_FALL% * history_supply
let level_delay    = %DELAY_RISE% * history_supply
let level_lower    = %SLEW_LOWER% * history_supply
let level_upper    = %SLEW_UPPER% * history_supply

meas tran history_delay trig v(in)  val=$&level_input fall=1    targ v(out) val=$&level_delay rise=last
meas tran history_slew  trig v(out) val=$&level_lower rise=last targ v(out) val=$&level_upper rise=last

* settle check at the last time point
let last        = length(time) - 1
let history_end = v(out)[last]
print history_supply history_end
.endc
.end
