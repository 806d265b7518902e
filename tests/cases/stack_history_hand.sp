stack history deck: one input fall of a timing group from the DC operating point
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

* The output edge (rise or fall) follows the sense of the group. It is held in a
* variable because each marker may stand only once, and $edge=last is expanded
* before the measure is read.
set edge = %OUTPUT_EDGE%

let history_supply = @vsupply[dc]
let level_input    = %INPUT_FALL% * history_supply
let level_delay    = %DELAY_OUTPUT% * history_supply
let level_first    = %SLEW_FIRST% * history_supply
let level_second   = %SLEW_SECOND% * history_supply

* slew thresholds in the order the edge crosses them, last crossings
meas tran history_delay trig v(in)  val=$&level_input fall=1     targ v(out) val=$&level_delay  $edge=last
meas tran history_slew  trig v(out) val=$&level_first $edge=last targ v(out) val=$&level_second $edge=last

* settle check at the last time point
let last        = length(time) - 1
let history_end = v(out)[last]
print history_supply history_end
.endc
.end
