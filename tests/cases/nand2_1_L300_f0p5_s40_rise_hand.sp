hand deck: sg13g2_nand2_1, 300 um, coupled 0.5, 40 ps slew, victim input rising
* ---------------------------------------------------------------------------
* nand2_1_L300_f0p5_s40_rise_hand.sp : crosstalk deck of the CI rise case
* ---------------------------------------------------------------------------
* zapcouple.hand fills in three marked values before the run, each stated
* once between percent signs: STEP_PS (maximum step), ALIGN_SAME_PS and
* ALIGN_OPPOSITE_PS (aggressor input 50 % time less victim input 50 % time).
* The model and cell files are found on the sourcepath of the kit's .spiceinit.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.options method=trap reltol=1e-3

* ---------------------------------------------------------------------------
* Supplies and sources
* ---------------------------------------------------------------------------

vsupply pwr 0 1.2

* 40 ps from 20 to 80 % is a full ramp of 40 / 0.6 = 66.667 ps. The first
* ramp of a run starts at 400 ps, so a leading aggressor delays the victim's.
.param ramp=66.667p
.param shift_same=%ALIGN_SAME_PS%p shift_opposite=%ALIGN_OPPOSITE_PS%p

* run selectors, quiet run values
.param vic_from=0   vic_to=1.2
.param agg_from=0   agg_to=0
.param use_same=0   use_opposite=0
.param shift={use_same*shift_same + use_opposite*shift_opposite}
.param tvic={400p + max(0, -shift)}
.param tagg={tvic + shift}

vvictim    vic_in 0 pwl(0 {vic_from} {tvic} {vic_from} {tvic+ramp} {vic_to})
vaggressor agg_in 0 pwl(0 {agg_from} {tagg} {agg_from} {tagg+ramp} {agg_to})

* ---------------------------------------------------------------------------
* Cells
* ---------------------------------------------------------------------------

* nand2_1 ports Y A B VDD VSS, buf_4 X A VDD VSS, inv_1 Y A VDD VSS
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
* 30 um a segment: 0.44 x 30 = 13.2 ohm, 0.1045666 x 30 = 3.136998 fF,
* so 1.568499 fF at each end.
rvic1  vic0 vic1  13.2
cvic1n vic0 0     1.568499f
cvic1f vic1 0     1.568499f
rvic2  vic1 vic2  13.2
cvic2n vic1 0     1.568499f
cvic2f vic2 0     1.568499f
rvic3  vic2 vic3  13.2
cvic3n vic2 0     1.568499f
cvic3f vic3 0     1.568499f
rvic4  vic3 vic4  13.2
cvic4n vic3 0     1.568499f
cvic4f vic4 0     1.568499f
rvic5  vic4 vic5  13.2
cvic5n vic4 0     1.568499f
cvic5f vic5 0     1.568499f
rvic6  vic5 vic6  13.2
cvic6n vic5 0     1.568499f
cvic6f vic6 0     1.568499f
rvic7  vic6 vic7  13.2
cvic7n vic6 0     1.568499f
cvic7f vic7 0     1.568499f
rvic8  vic7 vic8  13.2
cvic8n vic7 0     1.568499f
cvic8f vic8 0     1.568499f
rvic9  vic8 vic9  13.2
cvic9n vic8 0     1.568499f
cvic9f vic9 0     1.568499f
rvic10 vic9 vic10 13.2
cvic10n vic9 0    1.568499f
cvic10f vic10 0   1.568499f

* ---------------------------------------------------------------------------
* Aggressor wire
* ---------------------------------------------------------------------------

* Same Metal2 wire and segments as the victim.
ragg1  agg0 agg1  13.2
cagg1n agg0 0     1.568499f
cagg1f agg1 0     1.568499f
ragg2  agg1 agg2  13.2
cagg2n agg1 0     1.568499f
cagg2f agg2 0     1.568499f
ragg3  agg2 agg3  13.2
cagg3n agg2 0     1.568499f
cagg3f agg3 0     1.568499f
ragg4  agg3 agg4  13.2
cagg4n agg3 0     1.568499f
cagg4f agg4 0     1.568499f
ragg5  agg4 agg5  13.2
cagg5n agg4 0     1.568499f
cagg5f agg5 0     1.568499f
ragg6  agg5 agg6  13.2
cagg6n agg5 0     1.568499f
cagg6f agg6 0     1.568499f
ragg7  agg6 agg7  13.2
cagg7n agg6 0     1.568499f
cagg7f agg7 0     1.568499f
ragg8  agg7 agg8  13.2
cagg8n agg7 0     1.568499f
cagg8f agg8 0     1.568499f
ragg9  agg8 agg9  13.2
cagg9n agg8 0     1.568499f
cagg9f agg9 0     1.568499f
ragg10 agg9 agg10 13.2
cagg10n agg9 0    1.568499f
cagg10f agg10 0   1.568499f

* ---------------------------------------------------------------------------
* Coupling
* ---------------------------------------------------------------------------

* 0.114891 fF/um over the centred half of the length, 75 to 225 um.
* Segments 3 and 8 (60 to 90 and 210 to 240 um) are coupled over 15 um:
* 0.114891 x 15 = 1.723365 fF, so 0.8616825 fF at each end.
* Segments 4 to 7 are coupled over all 30 um: 0.114891 x 30 = 3.44673 fF,
* so 1.723365 fF at each end. The total is 0.114891 x 150 = 17.23365 fF.
cx3n vic2 agg2 0.8616825f
cx3f vic3 agg3 0.8616825f
cx4n vic3 agg3 1.723365f
cx4f vic4 agg4 1.723365f
cx5n vic4 agg4 1.723365f
cx5f vic5 agg5 1.723365f
cx6n vic5 agg5 1.723365f
cx6f vic6 agg6 1.723365f
cx7n vic6 agg6 1.723365f
cx7f vic7 agg7 1.723365f
cx8n vic7 agg7 0.8616825f
cx8f vic8 agg8 0.8616825f

* ---------------------------------------------------------------------------
* Runs
* ---------------------------------------------------------------------------

* Every run ends at 4000 ps and states where the far end and v_out stand then.
.control
set num_threads=1
set hand_step = %STEP_PS%p
set hand_stop = 4000p

* quiet, aggressor input held low
tran $hand_step $hand_stop
meas tran quiet_delay trig v(vic_in) val=0.6 rise=1 targ v(vic10) val=0.6 fall=last
meas tran quiet_path  trig v(vic_in) val=0.6 rise=1 targ v(v_out) val=0.6 rise=last
meas tran quiet_far   find v(vic10) at=$hand_stop
meas tran quiet_out   find v(v_out) at=$hand_stop

* aggressor falling with the victim net
alterparam agg_from=1.2
alterparam agg_to=0
alterparam use_same=1
reset
tran $hand_step $hand_stop
meas tran same_align trig v(vic_in) val=0.6 rise=1 targ v(agg_in) val=0.6 fall=1
meas tran same_delay trig v(vic_in) val=0.6 rise=1 targ v(vic10) val=0.6 fall=last
meas tran same_path  trig v(vic_in) val=0.6 rise=1 targ v(v_out) val=0.6 rise=last
meas tran same_far   find v(vic10) at=$hand_stop
meas tran same_out   find v(v_out) at=$hand_stop

* aggressor rising against the victim net
alterparam agg_from=0
alterparam agg_to=1.2
alterparam use_same=0
alterparam use_opposite=1
reset
tran $hand_step $hand_stop
meas tran opposite_align trig v(vic_in) val=0.6 rise=1 targ v(agg_in) val=0.6 rise=1
meas tran opposite_delay trig v(vic_in) val=0.6 rise=1 targ v(vic10) val=0.6 fall=last
meas tran opposite_path  trig v(vic_in) val=0.6 rise=1 targ v(v_out) val=0.6 rise=last
meas tran opposite_far   find v(vic10) at=$hand_stop
meas tran opposite_out   find v(v_out) at=$hand_stop

* victim held low (vic_in at 1.2 V), aggressor rising
alterparam vic_from=1.2
alterparam vic_to=1.2
alterparam use_opposite=0
reset
tran $hand_step $hand_stop
meas tran low_max     max v(vic10)
meas tran low_min     min v(vic10)
let low_half = low_max / 2
meas tran low_width   trig v(vic10) val=$&low_half rise=1 targ v(vic10) val=$&low_half fall=last
meas tran low_out_max max v(v_out)
meas tran low_out_min min v(v_out)
meas tran low_far     find v(vic10) at=$hand_stop
meas tran low_out     find v(v_out) at=$hand_stop

* victim held high (vic_in at 0), aggressor falling
alterparam vic_from=0
alterparam vic_to=0
alterparam agg_from=1.2
alterparam agg_to=0
reset
tran $hand_step $hand_stop
meas tran high_max     max v(vic10)
meas tran high_min     min v(vic10)
let high_half = (1.2 + high_min) / 2
meas tran high_width   trig v(vic10) val=$&high_half fall=1 targ v(vic10) val=$&high_half rise=last
meas tran high_out_max max v(v_out)
meas tran high_out_min min v(v_out)
meas tran high_far     find v(vic10) at=$hand_stop
meas tran high_out     find v(v_out) at=$hand_stop
.endc
.end
