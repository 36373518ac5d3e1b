* pfd: full-range (-2pi..+2pi) phase-frequency detector: two dff_latch, the reset NOR of their
* Out- nodes, an inverter for the active-low reset, and matched output buffers that drive the
* CP transmission gates (up/upb, dn/dnb from identical two-inverter and three-inverter paths).
.subckt pfd ref fb up upb dn dnb vdd vss
XFU ref rst rstb qu qbu vdd vss dff_latch
XFD fb  rst rstb qd qbd vdd vss dff_latch
XNR qbu qbd rst0 vdd vss nor2
* reset delay stretches the reset pulse past the CP switch turn-on time (dead zone)
XRD1 rst0 rst1 vdd vss inv
XRD2 rst1 rst2 vdd vss inv
XRD3 rst2 rst3 vdd vss inv
XRD4 rst3 rst4 vdd vss inv
XRD5 rst4 rst5 vdd vss inv
XRD6 rst5 rst vdd vss inv
XRB rst rstb vdd vss inv
* output buffers: up = buf(q), upb = inv(q); the same for dn
XBU1 qu u1 vdd vss inv_buf
XBU2 u1 up vdd vss inv_buf
XBU3 qu upb vdd vss inv_buf
XBD1 qd d1 vdd vss inv_buf
XBD2 d1 dn vdd vss inv_buf
XBD3 qd dnb vdd vss inv_buf
.ends pfd
