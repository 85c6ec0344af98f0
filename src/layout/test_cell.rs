//! Cell of test devices

use crate::layout::device::{GroupPlan, RowPlan};
use crate::layout::route::{Band, CellPlan};

pub const CELL_NAME: &str = "mx2_devices";

/// Groups of the test cell: nfets in the substrate, two pfets sharing a VDD strip in a VDD well, and the op-amp's pair in a TAIL well above it
pub fn plan() -> CellPlan {
    let chain = |name: &str| vec![RowPlan::Chain(vec![name.to_string()])];
    CellPlan {
        bands: vec![
            Band::one(GroupPlan {
                body: "VSS".into(),
                rows: vec![chain("XNL"), chain("XNS"), chain("XNW")],
            }),
            Band::one(GroupPlan {
                body: "VDD".into(),
                rows: vec![vec![RowPlan::Chain(vec!["XPL".into(), "XPS".into()])]],
            }),
            Band::one(GroupPlan {
                body: "TAIL".into(),
                rows: vec![vec![RowPlan::Pair("XPA".into(), "XPB".into())]],
            }),
        ],
        mims: Vec::new(),
        mirror: vec![("XA".into(), "XB".into()), ("INP".into(), "INN".into())],
    }
}
