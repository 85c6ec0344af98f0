//! Cell of test devices

use crate::layout::device::{GroupPlan, RowPlan};

pub const CELL_NAME: &str = "mx2_devices";

/// Groups of the test cell: nfets in the substrate, two pfets sharing a VDD strip in a VDD well, and the op-amp's pair in a TAIL well beside it
pub fn plan() -> Vec<GroupPlan> {
    let chain = |name: &str| RowPlan::Chain(vec![name.to_string()]);
    vec![
        GroupPlan {
            body: "VSS".into(),
            rows: vec![chain("XNL"), chain("XNS"), chain("XNW")],
        },
        GroupPlan {
            body: "VDD".into(),
            rows: vec![RowPlan::Chain(vec!["XPL".into(), "XPS".into()])],
        },
        GroupPlan {
            body: "TAIL".into(),
            rows: vec![RowPlan::Pair("XPA".into(), "XPB".into())],
        },
    ]
}
