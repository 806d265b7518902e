hand deck: sg13g2_nand2_1, 300 um, coupled 0.5, 40 ps slew, victim input rising, quiet
* ---------------------------------------------------------------------------
* nand2_1_L300_f0p5_s40_rise_ss_quiet_hand.sp : quiet deck of the CI rise case
* ---------------------------------------------------------------------------
* The test fills four markers before the run, each stated once between percent
* signs: MODELS (model library and temperature of the corner), SUPPLY_V,
* STEP_PS (maximum step) and STOP_PS (end of the window). The cell file is found
* on the sourcepath of the kit's .spiceinit.

%MODELS%
.include sg13g2_stdcell.spice
.options method=trap reltol=1e-3

* ---------------------------------------------------------------------------
* Supplies and sources
* ---------------------------------------------------------------------------

.param supply=%SUPPLY_V%
vsupply pwr 0 {supply}

* 40 ps from 20 to 80 % is a full ramp of 40 / 0.6 = 66.667 ps. It starts at
* 100 ps, as in the bench deck, so the bench's stop time leaves the same settle
* time after the edge.
vvictim    vic_in 0 pwl(0 0 100p 0 166.667p {supply})
vaggressor agg_in 0 0

* ---------------------------------------------------------------------------
* Cells
* ---------------------------------------------------------------------------

* nand2_1 ports Y A B VDD VSS, buf_4 X A VDD VSS, inv_1 Y A VDD VSS
* B of both nand2_1 is tied high, so A controls Y.
xdrive     vic0  vic_in pwr pwr 0 sg13g2_nand2_1
xreceive   v_out vic10  pwr pwr 0 sg13g2_nand2_1
xagg_drive agg0  agg_in pwr 0     sg13g2_buf_4
xagg_sink  a_out agg10  pwr 0     sg13g2_inv_1

cv_out v_out 0 10f
ca_out a_out 0 10f

* ---------------------------------------------------------------------------
* Victim wire
* ---------------------------------------------------------------------------

* Metal2 at 0.44 ohm/um and 0.1045666 fF/um to ground, 10 pi segments of 30 um.
* The ground value is the one that the bench reads from the kit's OpenRCX rules
* (Metal 2 over 1 under 3: 0.0256477 fF/um at the 0.21 um spacing plus
* 0.0789189 fF/um at the widest, 2.52 um) and writes in the case's SPEF, which
* holds 3.136998 fF at each inner victim node and 1.568499 fF at each end.
* 30 um a segment: 0.44 x 30 = 13.2 ohm, 0.1045666 x 30 = 3.136998 fF,
* so 1.568499 fF at each end.
rvic1   vic0  vic1  13.2
cvic1n  vic0  0     1.568499f
cvic1f  vic1  0     1.568499f
rvic2   vic1  vic2  13.2
cvic2n  vic1  0     1.568499f
cvic2f  vic2  0     1.568499f
rvic3   vic2  vic3  13.2
cvic3n  vic2  0     1.568499f
cvic3f  vic3  0     1.568499f
rvic4   vic3  vic4  13.2
cvic4n  vic3  0     1.568499f
cvic4f  vic4  0     1.568499f
rvic5   vic4  vic5  13.2
cvic5n  vic4  0     1.568499f
cvic5f  vic5  0     1.568499f
rvic6   vic5  vic6  13.2
cvic6n  vic5  0     1.568499f
cvic6f  vic6  0     1.568499f
rvic7   vic6  vic7  13.2
cvic7n  vic6  0     1.568499f
cvic7f  vic7  0     1.568499f
rvic8   vic7  vic8  13.2
cvic8n  vic7  0     1.568499f
cvic8f  vic8  0     1.568499f
rvic9   vic8  vic9  13.2
cvic9n  vic8  0     1.568499f
cvic9f  vic9  0     1.568499f
rvic10  vic9  vic10 13.2
cvic10n vic9  0     1.568499f
cvic10f vic10 0     1.568499f

* ---------------------------------------------------------------------------
* Aggressor wire
* ---------------------------------------------------------------------------

* Same Metal2 wire and segments as the victim, held low through sg13g2_buf_4.
ragg1   agg0  agg1  13.2
cagg1n  agg0  0     1.568499f
cagg1f  agg1  0     1.568499f
ragg2   agg1  agg2  13.2
cagg2n  agg1  0     1.568499f
cagg2f  agg2  0     1.568499f
ragg3   agg2  agg3  13.2
cagg3n  agg2  0     1.568499f
cagg3f  agg3  0     1.568499f
ragg4   agg3  agg4  13.2
cagg4n  agg3  0     1.568499f
cagg4f  agg4  0     1.568499f
ragg5   agg4  agg5  13.2
cagg5n  agg4  0     1.568499f
cagg5f  agg5  0     1.568499f
ragg6   agg5  agg6  13.2
cagg6n  agg5  0     1.568499f
cagg6f  agg6  0     1.568499f
ragg7   agg6  agg7  13.2
cagg7n  agg6  0     1.568499f
cagg7f  agg7  0     1.568499f
ragg8   agg7  agg8  13.2
cagg8n  agg7  0     1.568499f
cagg8f  agg8  0     1.568499f
ragg9   agg8  agg9  13.2
cagg9n  agg8  0     1.568499f
cagg9f  agg9  0     1.568499f
ragg10  agg9  agg10 13.2
cagg10n agg9  0     1.568499f
cagg10f agg10 0     1.568499f

* ---------------------------------------------------------------------------
* Coupling
* ---------------------------------------------------------------------------

* 0.114891 fF/um at 0.21 um spacing over the centred half of the length, 75 to
* 225 um. Segments 3 and 8 (60 to 90 and 210 to 240 um) are coupled over 15 um:
* 0.114891 x 15 = 1.723365 fF, so 0.8616825 fF at each end.
* Segments 4 to 7 are coupled over all 30 um: 0.114891 x 30 = 3.44673 fF,
* so 1.723365 fF at each end. The total is 0.114891 x 150 = 17.23365 fF.
cx3n    vic2  agg2  0.8616825f
cx3f    vic3  agg3  0.8616825f
cx4n    vic3  agg3  1.723365f
cx4f    vic4  agg4  1.723365f
cx5n    vic4  agg4  1.723365f
cx5f    vic5  agg5  1.723365f
cx6n    vic5  agg5  1.723365f
cx6f    vic6  agg6  1.723365f
cx7n    vic6  agg6  1.723365f
cx7f    vic7  agg7  1.723365f
cx8n    vic7  agg7  0.8616825f
cx8f    vic8  agg8  0.8616825f

* ---------------------------------------------------------------------------
* Quiet run
* ---------------------------------------------------------------------------

* Levels are shares of the supply as vsupply holds it. The pin falls, so its
* slew runs from the 80 % crossing to the 20 % one.
.control
set num_threads=1
tran %STEP_PS%p %STOP_PS%p

let quiet_supply = @vsupply[dc]
let level_half   = 0.5 * quiet_supply
let level_lower  = 0.2 * quiet_supply
let level_upper  = 0.8 * quiet_supply
print quiet_supply

meas tran quiet_delay trig v(vic_in) val=$&level_half rise=1 targ v(vic10) val=$&level_half  fall=last
meas tran quiet_slew  trig v(vic10)  val=$&level_upper fall=last targ v(vic10) val=$&level_lower fall=last
meas tran quiet_path  trig v(vic_in) val=$&level_half rise=1 targ v(v_out) val=$&level_half  rise=last

* settle check
* A find at the stop time fell outside this run at ss, so the far end and v_out
* are read at the last time point, and that point's time is printed with them.
let last      = length(time) - 1
let quiet_end = time[last]
let quiet_far = v(vic10)[last]
let quiet_out = v(v_out)[last]
print quiet_end quiet_far quiet_out
.endc
.end
