//! SKY130 layers and rule values

/// Drawn layers that suitra writes and reads
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Met1,
    Via1,
    Met2,
    Via2,
    Met3,
    Via3,
    Met4,
    Capm,
    Nwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Li1,
    Mcon,
    Hvi,
    Nsdm,
    Psdm,
    Npc,
}

impl Layer {
    pub const ALL: [Layer; 19] = [
        Layer::Met1,
        Layer::Via1,
        Layer::Met2,
        Layer::Via2,
        Layer::Met3,
        Layer::Via3,
        Layer::Met4,
        Layer::Capm,
        Layer::Nwell,
        Layer::Diff,
        Layer::Tap,
        Layer::Poly,
        Layer::Licon,
        Layer::Li1,
        Layer::Mcon,
        Layer::Hvi,
        Layer::Nsdm,
        Layer::Psdm,
        Layer::Npc,
    ];

    /// GDS layer and datatype of the drawing
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Met1 => (68, 20),
            Layer::Via1 => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, 20),
            Layer::Via3 => (70, 44),
            Layer::Met4 => (71, 20),
            Layer::Capm => (89, 44),
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::Licon => (66, 44),
            Layer::Li1 => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Hvi => (75, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Npc => (95, 20),
        }
    }

    /// GDS datatype of pin shapes and port labels
    pub fn pin_datatype(self) -> Option<i16> {
        match self {
            Layer::Li1 | Layer::Met1 | Layer::Met2 | Layer::Met3 | Layer::Met4 => Some(16),
            _ => None,
        }
    }

    /// GDS datatype of plain text labels
    pub fn label_datatype(self) -> Option<i16> {
        match self {
            Layer::Li1 | Layer::Met1 | Layer::Met2 | Layer::Met3 | Layer::Met4 => Some(5),
            _ => None,
        }
    }

    pub fn from_gds(layer: i16, datatype: i16) -> Option<Layer> {
        Layer::ALL.into_iter().find(|l| l.gds() == (layer, datatype))
    }

    /// Metal layer that a label or pin on this GDS pair names
    pub fn from_gds_text(layer: i16, datatype: i16) -> Option<Layer> {
        Layer::ALL.into_iter().find(|l| {
            l.gds().0 == layer
                && (l.pin_datatype() == Some(datatype) || l.label_datatype() == Some(datatype) || l.gds().1 == datatype)
        })
    }

    /// Name in the kit's technology LEF
    pub fn lef_name(self) -> &'static str {
        match self {
            Layer::Met1 => "met1",
            Layer::Via1 => "via",
            Layer::Met2 => "met2",
            Layer::Via2 => "via2",
            Layer::Met3 => "met3",
            Layer::Via3 => "via3",
            Layer::Met4 => "met4",
            Layer::Capm => "capm",
            Layer::Nwell => "nwell",
            Layer::Diff => "diff",
            Layer::Tap => "tap",
            Layer::Poly => "poly",
            Layer::Licon => "licon",
            Layer::Li1 => "li1",
            Layer::Mcon => "mcon",
            Layer::Hvi => "hvi",
            Layer::Nsdm => "nsdm",
            Layer::Psdm => "psdm",
            Layer::Npc => "npc",
        }
    }
}

/// Rule values in nanometres, from the kit's periphery rules and its Magic deck
pub mod rule {
    /// Metal 3 enclosure of the MIM top plate (capm.3)
    pub const CAPM_MET3_ENCLOSURE: i64 = 140;
    /// Unrelated metal 3 to a MIM top plate, as Magic's deck counts it (capm.2b, capm.11)
    pub const CAPM_TO_OTHER_MET3: i64 = 1340;
    /// Via 3 inside the top plate (capm.4) and beside it (capm.5)
    pub const CAPM_VIA3_CLEARANCE: i64 = 140;
    /// Via 2 to a MIM top plate (capm.8), with margin over Magic's 0.10 um
    pub const CAPM_VIA2_CLEARANCE: i64 = 140;

    pub const VIA1_SIZE: i64 = 150;
    pub const VIA2_SIZE: i64 = 200;
    pub const VIA3_SIZE: i64 = 200;
    pub const VIA3_SPACE: i64 = 200;

    /// Metal enclosure of via 1 and via 2 on every side (via.5a, via2.5)
    pub const VIA12_ENCLOSURE: i64 = 85;
    /// Metal 3 enclosure of via 3 (via3.5)
    pub const MET3_VIA3_ENCLOSURE: i64 = 90;
    /// Metal 4 enclosure of via 3 (m4.3), with margin
    pub const MET4_VIA3_ENCLOSURE: i64 = 100;

    /// Wide-metal spacing of metals 2 to 4 (m3.3cd, m4.5ab)
    pub const WIDE_METAL_SPACE: i64 = 400;
    pub const MET3_MIN_WIDTH: i64 = 300;
    pub const MET4_MIN_WIDTH: i64 = 300;

    /// Grid of every drawn coordinate (x.1b)
    pub const GRID: i64 = 5;

    /// Least transistor width (difftap.2)
    pub const GATE_MIN_WIDTH: i64 = 420;
    /// Least gate length of a thick-oxide device (hvpoly.13)
    pub const HV_GATE_MIN_LENGTH: i64 = 500;
    /// Least diffusion or tap width under the thick-oxide marker (hvdifftap.14)
    pub const HV_DIFF_MIN_WIDTH: i64 = 290;
    /// Least source or drain length beyond a gate (poly.7)
    pub const SOURCE_DRAIN_MIN: i64 = 250;
    /// Poly extension beyond the diffusion (poly.8)
    pub const POLY_ENDCAP: i64 = 130;
    /// Least poly spacing (poly.2)
    pub const POLY_SPACE: i64 = 210;
    /// Least spacing of field poly to diffusion (poly.4)
    pub const POLY_DIFF_SPACE: i64 = 75;

    /// Contact size (licon.1) and spacing (licon.2)
    pub const LICON_SIZE: i64 = 170;
    pub const LICON_SPACE: i64 = 170;
    /// Diffusion enclosure of a contact on two opposite sides, as Magic's deck asks (licon.5c)
    pub const DIFF_LICON_ENCLOSURE: i64 = 60;
    /// Contact on diffusion to gate (licon.11)
    pub const LICON_GATE_SPACE: i64 = 55;
    /// Tap enclosure of a contact on two opposite sides (licon.7)
    pub const TAP_LICON_ENCLOSURE: i64 = 120;
    /// Poly enclosure of a contact (licon.8), and on two opposite sides (licon.8a)
    pub const POLY_LICON_ENCLOSURE: i64 = 50;
    pub const POLY_LICON_ENCLOSURE_END: i64 = 80;
    /// Poly contact to p diffusion, as Magic's deck counts it; the periphery rule asks 0.19 um (licon.14)
    pub const POLY_LICON_DIFF_SPACE: i64 = 235;
    /// npc enclosure of a poly contact (licon.15)
    pub const NPC_LICON_ENCLOSURE: i64 = 100;
    /// npc to gate (npc.4)
    pub const NPC_GATE_SPACE: i64 = 90;
    /// Least npc width (npc.1)
    pub const NPC_MIN_WIDTH: i64 = 270;

    /// Least li1 width (li.1) and spacing (li.3)
    pub const LI_WIDTH: i64 = 170;
    pub const LI_SPACE: i64 = 170;
    /// li1 enclosure of a contact on two opposite sides (li.5)
    pub const LI_LICON_ENCLOSURE_END: i64 = 80;
    /// Least li1 area in nm2 (li.6)
    pub const LI_MIN_AREA: i64 = 56_100;
    /// mcon size (ct.1) and spacing (ct.2)
    pub const MCON_SIZE: i64 = 170;
    pub const MCON_SPACE: i64 = 190;
    /// Metal 1 enclosure of an mcon (m1.4), and on two opposite sides (m1.5)
    pub const MET1_MCON_ENCLOSURE: i64 = 30;
    pub const MET1_MCON_ENCLOSURE_END: i64 = 60;
    /// Least metal 1 spacing (m1.2)
    pub const MET1_SPACE: i64 = 140;
    /// Least metal 1 area in nm2 (m1.6)
    pub const MET1_MIN_AREA: i64 = 83_000;
    /// Via 1 spacing (via.2)
    pub const VIA1_SPACE: i64 = 170;
    /// Metal 1 and metal 2 enclosure of via 1 (via.4a, m2.4), and on two opposite sides (via.5a, m2.5)
    pub const VIA1_ENCLOSURE: i64 = 55;
    pub const VIA1_ENCLOSURE_END: i64 = 85;
    /// Least metal 2 spacing (m2.2)
    pub const MET2_SPACE: i64 = 140;
    /// Least metal 2 area in nm2 (m2.6)
    pub const MET2_MIN_AREA: i64 = 67_600;

    /// Implant enclosure of diffusion and tap (n/psdm.5a, n/psdm.5b)
    pub const IMPLANT_ENCLOSURE: i64 = 125;
    /// Least implant width (nsdm.1, psdm.1)
    pub const IMPLANT_MIN_WIDTH: i64 = 380;
    /// n diffusion to p tap, as Magic's deck counts it (hvdifftap.15b)
    pub const NDIFF_PTAP_SPACE: i64 = 370;
    /// Gate to tap (poly.6)
    pub const GATE_TAP_SPACE: i64 = 300;
    /// Thick-oxide nwell enclosure of p diffusion (hvdifftap.17) and of n tap (hvdifftap.19)
    pub const HV_NWELL_ENCLOSURE: i64 = 330;
    /// Thick-oxide nwell to n diffusion (hvdifftap.18) and to p tap (hvdifftap.20)
    pub const HV_NWELL_SPACE_TO_N: i64 = 430;
    /// Two thick-oxide nwells that are not merged, whatever their nets (hvnwell.8)
    pub const HV_NWELL_SPACE: i64 = 2000;
    /// Least nwell width (nwell.1)
    pub const NWELL_MIN_WIDTH: i64 = 840;
    /// Thick-oxide marker enclosure of diffusion and tap (hvdifftap.22)
    pub const HVI_ENCLOSURE: i64 = 180;
    /// Least thick-oxide marker width (hvi.1) and spacing (hvi.2)
    pub const HVI_MIN_WIDTH: i64 = 600;
    pub const HVI_SPACE: i64 = 700;
}
