* rsff_duty: RS flip-flop duty-cycle corrector after the wide-band clock generator paper,
* section 2.4 and figure 14 (the high-speed RS-FF for duty-cycle correction). Only rising edges
* count: s (VCO outp) rising sets q, r (VCO outn) rising resets it, so with s and r 180 degrees
* apart q is high for half a period whatever the duty cycle of s and r.
* Each input is squared by two inverters (the ring's slow rising edges would otherwise shorten
* the detector window), then drives an edge detector that drives BOTH sides of the latch x/xb
* at once for about three inverter delays after the input rises: an NMOS stack (sb2, sd3 = sb2
* delayed and inverted by three inverters) pulls one side low and a PMOS stack (sb1 = not sb2,
* one stage earlier, and sd2 = sb2 delayed by two, the same window) pulls the other side high.
* Both latch nodes thus switch directly after a set and after a reset (issue 14: with the
* pull-downs alone the far node followed one latch stage later, so q fell one stage later after
* a reset than it rose after a set: 52..59 % duty). The latch (MPX/MNX, MPXB/MNXB) holds the
* state in between. The output inverters drive q = not xb and qb = not x, and a cross-coupled
* pair on q/qb keeps them complementary; set and reset halves are mirror images.
* A dummy gate load on s (MNDS/MPDS: an NMOS and a PMOS gate, one of them inverted at either
* level) evens out the PLL's wiring, which loads outn more than outp (kit table dsn(cw,pll)):
* otherwise outn rises late and q stays high longer (51.8 % phase split of the VCO outputs at ss).
.subckt rsff_duty s r q qb vdd vss
* dummy gate load on s (the outp/outn wiring difference)
MNDS vss s vss vss nmos w=@rs_dm_w l=@rs_dm_l
MPDS vdd s vdd vdd pmos w=@rs_dm_w l=@rs_dm_l
* input buffer and edge detector on s: sd3 = not sb2, three inverter delays late; the PMOS
* stack pulls x high in the same window
MPSI1 sb1 s vdd vdd pmos w=@rs_ip_w l=@l
MNSI1 sb1 s vss vss nmos w=@rs_in_w l=@l
MPSI2 sb2 sb1 vdd vdd pmos w=@rs_ip_w l=@l
MNSI2 sb2 sb1 vss vss nmos w=@rs_in_w l=@l
MPS1 sd1 sb2 vdd vdd pmos w=@rs_dp_w l=@rs_d_l
MNS1 sd1 sb2 vss vss nmos w=@rs_dn_w l=@rs_d_l
MPS2 sd2 sd1 vdd vdd pmos w=@rs_dp_w l=@rs_d_l
MNS2 sd2 sd1 vss vss nmos w=@rs_dn_w l=@rs_d_l
MPS3 sd3 sd2 vdd vdd pmos w=@rs_dp_w l=@rs_d_l
MNS3 sd3 sd2 vss vss nmos w=@rs_dn_w l=@rs_d_l
MNSA xb sb2 ns vss nmos w=@rs_pd_w l=@l nf=@rs_pd_nf
MNSB ns sd3 vss vss nmos w=@rs_pd_w l=@l nf=@rs_pd_nf
MPSA x sb1 ps vdd pmos w=@rs_pu_w l=@l nf=@rs_pu_nf
MPSB ps sd2 vdd vdd pmos w=@rs_pu_w l=@l nf=@rs_pu_nf
* input buffer and edge detector on r
MPRI1 rb1 r vdd vdd pmos w=@rs_ip_w l=@l
MNRI1 rb1 r vss vss nmos w=@rs_in_w l=@l
MPRI2 rb2 rb1 vdd vdd pmos w=@rs_ip_w l=@l
MNRI2 rb2 rb1 vss vss nmos w=@rs_in_w l=@l
MPR1 rd1 rb2 vdd vdd pmos w=@rs_dp_w l=@rs_d_l
MNR1 rd1 rb2 vss vss nmos w=@rs_dn_w l=@rs_d_l
MPR2 rd2 rd1 vdd vdd pmos w=@rs_dp_w l=@rs_d_l
MNR2 rd2 rd1 vss vss nmos w=@rs_dn_w l=@rs_d_l
MPR3 rd3 rd2 vdd vdd pmos w=@rs_dp_w l=@rs_d_l
MNR3 rd3 rd2 vss vss nmos w=@rs_dn_w l=@rs_d_l
MNRA x rb2 nr vss nmos w=@rs_pd_w l=@l nf=@rs_pd_nf
MNRB nr rd3 vss vss nmos w=@rs_pd_w l=@l nf=@rs_pd_nf
MPRA xb rb1 pr vdd pmos w=@rs_pu_w l=@l nf=@rs_pu_nf
MPRB pr rd2 vdd vdd pmos w=@rs_pu_w l=@l nf=@rs_pu_nf
* latch
MPX  x xb vdd vdd pmos w=@rs_lp_w l=@l
MNX  x xb vss vss nmos w=@rs_ln_w l=@l
MPXB xb x vdd vdd pmos w=@rs_lp_w l=@l
MNXB xb x vss vss nmos w=@rs_ln_w l=@l
* weak tie (long, narrow, in parallel with MNXB): the latch's one DC state. Without it the
* extracted PLL's operating point found no way out of the balanced state x = xb (source
* stepping failed on SG13G2; a 100 kohm from xb to vss in a trial deck let it converge); it
* conducts only while x is high, where it adds to MNXB holding xb low, so it never fights the latch.
MNXW xb x vss vss nmos w=@rs_wk_w l=@rs_wk_l
* outputs: q = not xb, qb = not x, held complementary by a cross-coupled pair
MPQ  q xb vdd vdd pmos w=@rs_op_w l=@l nf=@rs_op_nf
MNQ  q xb vss vss nmos w=@rs_on_w l=@l nf=@rs_on_nf
MPQB qb x vdd vdd pmos w=@rs_op_w l=@l nf=@rs_op_nf
MNQB qb x vss vss nmos w=@rs_on_w l=@l nf=@rs_on_nf
MPK  q qb vdd vdd pmos w=@rs_kp_w l=@l
MNK  q qb vss vss nmos w=@rs_kn_w l=@l
MPKB qb q vdd vdd pmos w=@rs_kp_w l=@l
MNKB qb q vss vss nmos w=@rs_kn_w l=@l
* the same weak tie on the keeper pair (its DC state: qb low, as the latch's x high gives)
MNQW qb q vss vss nmos w=@rs_wk_w l=@rs_wk_l
.ends rsff_duty
