dewmix_hybrid alone: quadrature, balance and loss at 30.1 GHz into 100 ohm loads
* RF from a 50 ohm source, TI and TQ each into 100 ohm. Figures: TQ against TI less 90 deg (its
* size), TQ over TI, and the excess loss (power into both loads against the source's available).
.include cells/dewmix_hybrid.sp

Vrf src 0 dc 0 ac 1
Rs src rf 50
Xdut rf ti tq 0 dewmix_hybrid
Rli ti 0 100
Rlq tq 0 100

.control
save v(src) v(rf) v(ti) v(tq)
ac lin 21 29.1e9 31.1e9
let quad = 180/pi*cph(v(tq)/v(ti)) - 90
let bal = db(v(tq)/v(ti))
let loss = -10*log10((mag(v(ti))^2 + mag(v(tq))^2)/(2*100)*8*50)
meas ac quad_err find quad at=30.1e9
meas ac balance_db find bal at=30.1e9
meas ac loss_db find loss at=30.1e9
let quad_err_deg = abs(quad_err)
print quad_err_deg balance_db loss_db
.endc
.end
