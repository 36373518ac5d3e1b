# rsff_duty (netlist/cells/rsff_duty.sp): RS flip-flop duty-cycle corrector, a logic-row cell.
# Drawn by the row-cell engine of layout/common.tcl (lay_rowcell); shared by both kits:
# layout/<kit>/rsff_duty.tcl sources this after lay_begin.
# Its own row group (kit(lay,row,duty)): the keepers, twice the output inverters, need more
# routing tracks than the logic row has room for.
# Device order: the s edge detector on the left, the latch and output stage in the middle, the
# r edge detector mirrored on the right, so that each half's local nets share tracks. In the
# tiled PLL the corrector stands between the two dividers it drives (issue 14: q and qb each
# beside its divider, equal loads for the duty): q leaves on the left towards the output
# divider, qb on the right towards the feedback divider; both inputs enter on the left, in
# equal runs from the VCO.
# The gap after the dummy (|): one ring space wider; without it the SG13G2 PLL's top-metal fill
# left 4.995 um squares beside the tiled cells (TM1Fil.a/TM2Fil.a, minimum 5.00 um).
lay_rowcell rsff_duty -group duty -right {qb} \
    -n {MNDS | MNSI1 MNSI2 MNS1 MNS2 MNS3 MNSB MNSA MNXB MNX MNQB MNQ MNK MNKB MNQW MNXW MNRA MNRB MNR3 MNR2 MNR1 MNRI2 MNRI1} \
    -p {MPDS MPSI1 MPSI2 MPS1 MPS2 MPS3 MPSA MPSB MPXB MPX MPQB MPQ MPK MPKB MPRB MPRA MPR3 MPR2 MPR1 MPRI2 MPRI1}
