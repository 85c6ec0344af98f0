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
}

impl Layer {
    pub const ALL: [Layer; 8] = [
        Layer::Met1,
        Layer::Via1,
        Layer::Met2,
        Layer::Via2,
        Layer::Met3,
        Layer::Via3,
        Layer::Met4,
        Layer::Capm,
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
        }
    }

    /// GDS datatype of pin shapes and port labels
    pub fn pin_datatype(self) -> Option<i16> {
        match self {
            Layer::Met1 | Layer::Met2 | Layer::Met3 | Layer::Met4 => Some(16),
            _ => None,
        }
    }

    /// GDS datatype of plain text labels
    pub fn label_datatype(self) -> Option<i16> {
        match self {
            Layer::Met1 | Layer::Met2 | Layer::Met3 | Layer::Met4 => Some(5),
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
}
