channel_loss : insertion loss of the trace between 50 ohm ports
* ============================================================================
* channel_loss.sp : trace insertion loss, single and coupled line
* ============================================================================
.include channel/trace.spice

* ----------------------------------------------------------------------------
* Single line
* ----------------------------------------------------------------------------
V_SRC1  src1  0     dc 0 ac 1
R_SRC1  src1  near1 50
X_LINE  near1 far1  0 trace1
R_LOAD1 far1  0     50

* ----------------------------------------------------------------------------
* Victim of the coupled trace, neighbours terminated at both ends
* ----------------------------------------------------------------------------
V_SRC3  src3  0     dc 0 ac 1
R_SRC3  src3  near3 50
R_NEAR_A near_a 0   50
R_NEAR_B near_b 0   50
X_TRIO  near3 near_a near_b far3 far_a far_b 0 trace3
R_LOAD3 far3  0     50
R_FAR_A far_a 0     50
R_FAR_B far_b 0     50

.ac dec 200 10meg 5g

.control
run

* S21 from the open-circuit source voltage of 1 V
let s21_db = db(2*v(far1))
let s21_coupled_db = db(2*v(far3))
let loss1 = -s21_db
let loss3 = -s21_coupled_db
meas ac loss_db_400mhz find loss1 at=400e6
meas ac loss_db_800mhz find loss1 at=800e6
meas ac loss_db_1600mhz find loss1 at=1.6e9
meas ac loss_db_800mhz_coupled find loss3 at=800e6

set wr_singlescale
set wr_vecnames
wrdata channel_loss.dat s21_db s21_coupled_db
.endc
.end
