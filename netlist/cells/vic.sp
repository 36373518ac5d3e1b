* vic: voltage-to-current converter after the wide-band clock generator paper, section 2.3.1 and
* figure 9(b).
* Three parallel current paths sum into the PMOS diode MPD (node vbpv); the output mirrors
* turn that current into vbp, the gate voltage of the ring's PMOS loads.
*   standby  MSTB: a fixed fraction of ib (10 uA from the bias cell into the diode MIB); keeps
*            the ring oscillating below the VCR threshold (the "standby current" of the
*            wide-band clock generator paper, section 2.3.1).
*   VCR      MVR (gate vctl) over the poly resistor RV, whose top is lifted by the offset
*            current MKS: conducts from vctl = Vtn + Ik*RV (first breakpoint); above it
*            the current is (vctl - Vgs)/RV - Ik, set by a resistor rather than by
*            mobility, so its slope moves little between the hot-slow and cold-fast corners.
*   follower MF1 (gate vctl) over the sink MFB drives MF2: conducts from vctl = Vgs(MF1)+Vtn
*            (second breakpoint), where MVR runs out of drain headroom under the diode MPD
*            (source follower M1-M2 of the wide-band clock generator paper, figure 9(b)).
* Pins: vctl control voltage, ib bias current in, vbp ring-load bias out.
.subckt vic vctl ib vbp vdd vss
MIB  ib ib vss vss nmos w=@vic_ib_w l=@vic_ib_l
MSTB vbpv ib vss vss nmos w=@vic_stb_w l=@vic_stb_l nf=@vic_stb_nf
MPD  vbpv vbpv vdd vdd pmos w=@vic_pd_w l=@vic_pd_l nf=@vic_pd_nf
* VCR with resistive degeneration
MVR  vbpv vctl nv vss nmos w=@vic_vcr_w l=@vic_vcr_l nf=@vic_vcr_nf
RV   nv vss vss res w=@vic_rv_w l=@vic_rv_l
* Offset current: a copy of ib (MK, turned round by MKP/MKS) lifts the VCR source by
* vic_k*10uA*RV, which moves the first breakpoint above the bottom of the control range at the
* hot-slow corner (low Vtn).
MK   kp ib vss vss nmos w=@vic_k_w l=@vic_ib_l nf=@vic_k_nf
MKP  kp kp vdd vdd pmos w=@vic_kp_w l=@vic_kp_l nf=@vic_kp_nf
MKS  nv kp vdd vdd pmos w=@vic_kp_w l=@vic_kp_l nf=@vic_kp_nf
* source follower branch
MF1  vdd vctl nf vss nmos w=@vic_f1_w l=@vic_f1_l nf=@vic_f1_nf
MFB  nf ib vss vss nmos w=@vic_fb_w l=@vic_ib_l nf=@vic_fb_nf
MF2  vbpv nf vss vss nmos w=@vic_f2_w l=@vic_f2_l nf=@vic_f2_nf
* Output mirrors: MPR copies the VIC current into the self-cascoded NMOS diode MNR2/MNR
* (both gates on vc2; MNR2 narrower, so MNR works at a small drain voltage vbn: the stack needs
* about one gate-source voltage, where two stacked diodes left MPR no headroom at the slow
* corner), and the matching stack MNC/MNL copies it into the PMOS diode MPL, drawn like the
* ring loads (short, narrow: small drain capacitance on the ring nodes) so vbp sets their
* current. MPD itself stays wide, keeping vbpv high enough for the VCR drain.
MPR  vc2 vbpv vdd vdd pmos w=@vic_pd_w l=@vic_pd_l nf=@vic_pd_nf
MNR2 vc2 vc2 vbn vss nmos w=@vic_nc_w l=@vic_nc_l nf=@vic_nc_nf
MNR  vbn vc2 vss vss nmos w=@vic_nr_w l=@vic_nr_l nf=@vic_nr_nf
MNC  vbp vc2 nl vss nmos w=@vic_nc_w l=@vic_nc_l nf=@vic_nc_nf
MNL  nl vc2 vss vss nmos w=@vic_nr_w l=@vic_nr_l nf=@vic_nr_nf
MPL  vbp vbp vdd vdd pmos w=@vic_pl_w l=@dly_s_l nf=@vic_pl_nf
.ends vic
