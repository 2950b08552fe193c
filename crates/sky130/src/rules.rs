//! Drawing rules of the kit's periphery rule set, in nanometres, named as in the KLayout deck
//! sky130A_mr.drc. Only the rules the generators draw to are here.

use units::Nm;

// Wells
pub const NWELL_WIDTH: Nm = Nm(840); // nwell.1
pub const NWELL_SPACE: Nm = Nm(1270); // nwell.2a
pub const NWELL_ENCLOSE_PDIFF: Nm = Nm(180); // diff/tap.8
pub const NWELL_SPACE_NDIFF: Nm = Nm(340); // diff/tap.9
pub const NWELL_ENCLOSE_NTAP: Nm = Nm(180); // diff/tap.10
pub const NWELL_SPACE_PTAP: Nm = Nm(130); // diff/tap.11

pub const DNWELL_WIDTH: Nm = Nm(3000); // dnwell.2
pub const NWELL_OVER_DNWELL: Nm = Nm(400); // nwell.5a, n-well past the deep n-well's edge
pub const DNWELL_ENCLOSE_NWELL_HOLE: Nm = Nm(1030); // nwell.6

// Diffusion and tap
pub const DIFF_WIDTH: Nm = Nm(150); // diff/tap.1
pub const DIFF_SPACE: Nm = Nm(270); // diff/tap.3
pub const TAP_SPACE_DIFF: Nm = Nm(130); // diff/tap.9a, tap to diff of the other type

// Poly
pub const POLY_WIDTH: Nm = Nm(150); // poly.1a
pub const POLY_SPACE: Nm = Nm(210); // poly.2
pub const POLY_SPACE_DIFF: Nm = Nm(75); // poly.4, poly outside a device to diff
pub const DIFF_EXTEND_POLY: Nm = Nm(250); // poly.7, source or drain beyond the gate
pub const POLY_ENDCAP: Nm = Nm(130); // poly.8, gate beyond diff

// Local interconnect contact
pub const LICON_SIZE: Nm = Nm(170); // licon.1
pub const LICON_SPACE: Nm = Nm(170); // licon.2
pub const DIFF_ENCLOSE_LICON: Nm = Nm(40); // licon.5a
pub const DIFF_ENCLOSE_LICON_END: Nm = Nm(60); // licon.5c, on one pair of opposite sides
pub const LICON_SPACE_GATE: Nm = Nm(55); // licon.11
pub const POLY_ENCLOSE_LICON: Nm = Nm(50); // licon.8
pub const POLY_ENCLOSE_LICON_END: Nm = Nm(80); // licon.8a, on one pair of opposite sides
pub const POLY_LICON_SPACE_DIFF: Nm = Nm(190); // licon.14
pub const POLY_LICON_SPACE_PDIFF: Nm = Nm(235); // licon.9 with psdm.5a, in Magic
pub const NPC_ENCLOSE_POLY_LICON: Nm = Nm(100); // licon.15
pub const TAP_ENCLOSE_LICON: Nm = Nm(120); // licon.7, tap licon to the tap's end

// Precision poly resistor (xhigh_po): the contact heads and the body between them
pub const RES_LICON_WIDTH: Nm = Nm(190); // licon.1b
pub const RES_LICON_LENGTH: Nm = Nm(2000); // licon.1c
pub const RES_SPACE: Nm = Nm(210); // poly.2, between precision resistors
pub const RES_SPACE_DIFF: Nm = Nm(480); // poly.9
pub const URPM_WIDTH: Nm = Nm(1270); // urpm.1a
pub const URPM_ENCLOSE_RES: Nm = Nm(200); // rpm.3, as Magic grows urpm around the resistor
pub const NPC_ENCLOSE_RES: Nm = Nm(95); // Magic's npc around the resistor; unnamed in the decks

// Implants
pub const IMPLANT_WIDTH: Nm = Nm(380); // nsd.1, psd.1
pub const IMPLANT_SPACE: Nm = Nm(380); // nsd.2, psd.2
pub const IMPLANT_ENCLOSE_DIFF: Nm = Nm(125); // nsd.5a, psd.5a

// li1
pub const LI_WIDTH: Nm = Nm(170); // li.1
pub const LI_SPACE: Nm = Nm(170); // li.3
pub const LI_ENCLOSE_LICON_END: Nm = Nm(80); // li.5, on one pair of opposite sides
pub const LI_AREA_NM2: i64 = 56_100; // li.6

// mcon and met1
pub const MCON_SIZE: Nm = Nm(170); // ct.1
pub const MCON_SPACE: Nm = Nm(190); // ct.2
pub const MET1_WIDTH: Nm = Nm(140); // m1.1
pub const MET1_SPACE: Nm = Nm(140); // m1.2
pub const MET1_ENCLOSE_MCON: Nm = Nm(30); // m1.4
pub const MET1_ENCLOSE_MCON_END: Nm = Nm(60); // m1.5
pub const MET1_AREA_NM2: i64 = 83_000; // m1.6
pub const MET1_HUGE_SPACE: Nm = Nm(280); // m1.3ab, beside met1 wider than 3 um

// via and met2
pub const VIA1_SIZE: Nm = Nm(150); // via.1a
pub const VIA1_SPACE: Nm = Nm(170); // via.2
pub const MET1_ENCLOSE_VIA1: Nm = Nm(55); // via.4a
pub const MET1_ENCLOSE_VIA1_END: Nm = Nm(85); // via.5a
pub const MET2_WIDTH: Nm = Nm(140); // m2.1
pub const MET2_SPACE: Nm = Nm(140); // m2.2
pub const MET2_ENCLOSE_VIA1: Nm = Nm(55); // m2.4
pub const MET2_ENCLOSE_VIA1_END: Nm = Nm(85); // m2.5
pub const MET2_AREA_NM2: i64 = 67_600; // m2.6

// via2 and met3
pub const VIA2_SIZE: Nm = Nm(200); // via2.1a
pub const VIA2_SPACE: Nm = Nm(200); // via2.2
pub const MET2_ENCLOSE_VIA2: Nm = Nm(40); // via2.4
pub const MET2_ENCLOSE_VIA2_END: Nm = Nm(85); // via2.5
pub const MET3_WIDTH: Nm = Nm(300); // m3.1
pub const MET3_SPACE: Nm = Nm(300); // m3.2
pub const MET3_ENCLOSE_VIA2: Nm = Nm(65); // m3.4
pub const MET3_AREA_NM2: i64 = 240_000; // m3.6

// via3 and met4
pub const VIA3_SIZE: Nm = Nm(200); // via3.1
pub const VIA3_SPACE: Nm = Nm(200); // via3.2
pub const MET3_ENCLOSE_VIA3: Nm = Nm(60); // via3.4
pub const MET3_ENCLOSE_VIA3_END: Nm = Nm(90); // via3.5
pub const MET4_WIDTH: Nm = Nm(300); // m4.1
pub const MET4_SPACE: Nm = Nm(300); // m4.2
pub const MET4_ENCLOSE_VIA3: Nm = Nm(65); // m4.3
pub const MET4_AREA_NM2: i64 = 240_000; // m4.4a

// MiM capacitor on met3
pub const CAPM_WIDTH: Nm = Nm(1000); // capm.1
pub const CAPM_SPACE: Nm = Nm(840); // capm.2a
pub const MET3_ENCLOSE_CAPM: Nm = Nm(140); // capm.3
pub const CAPM_ENCLOSE_VIA3: Nm = Nm(140); // capm.4
pub const CAPM_SPACE_VIA3: Nm = Nm(140); // capm.5, via3 on met3 outside the plate
pub const CAPM_MAX_SIDE: Nm = Nm(30_000); // capm.11 aspect and the model's range

// lvtn
pub const LVTN_ENCLOSE_GATE: Nm = Nm(180); // lvtn.4b, in Magic's rules
