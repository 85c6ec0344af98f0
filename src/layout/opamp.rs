//! Op-amp floorplan

use crate::layout::device::{GroupPlan, RowPlan};
use crate::layout::route::{Band, CellPlan, MimPair};

pub const CELL_NAME: &str = "mx2_opamp";

/// Matched pairs whose fingers must share a centroid
pub const PAIRS: [(&str, &str); 1] = [("XM1", "XM2")];

fn chain(items: &[&str]) -> RowPlan {
    RowPlan::Chain(items.iter().map(|s| s.to_string()).collect())
}

/// Groups bottom to top: the nfets in the substrate, the input pair in its TAIL well, the CMFB pair in its
/// CTAIL well and the pfets in the VDD well, with the capacitors above them. The two sides of each row are
/// mirror images about the cell's vertical axis.
pub fn plan() -> CellPlan {
    let switches = |suffix: &str| {
        let names: Vec<String> = ["XS1", "XS3", "XS4", "XS2", "XS6", "XS8", "XS7", "XS5"]
            .iter()
            .map(|s| format!("{s}{suffix}"))
            .collect();
        RowPlan::Chain(names)
    };
    let nfets = GroupPlan {
        body: "VSS".into(),
        rows: vec![
            vec![chain(&["XMI1N", "XMI2N"]), switches("N"), chain(&["XMPDN", "XM12"])],
            vec![chain(&["XMKP"]), chain(&["XM3", "XM11", "XM4"]), chain(&["XMKN"])],
            vec![chain(&["XMZP"]), chain(&["XM6P", "XM6N"]), chain(&["XMZN"])],
            vec![chain(&["XMRP1", "XMRP2"])],
            vec![chain(&["XMH1", "XMH2"])],
            vec![chain(&["XMRN2", "XMRN1"])],
        ],
    };
    let pair = GroupPlan {
        body: "TAIL".into(),
        rows: vec![vec![RowPlan::Pair("XM1".into(), "XM2".into())]],
    };
    let cmfb = GroupPlan {
        body: "CTAIL".into(),
        rows: vec![vec![chain(&["XM9", "XM10"])]],
    };
    let loads = chain(&["XM7P:14", "XM7N:14"]);
    let pfets = GroupPlan {
        body: "VDD".into(),
        rows: vec![
            vec![loads.clone()],
            vec![loads.clone()],
            vec![loads.clone()],
            vec![loads],
            vec![chain(&["XM8", "XMB", "XM5"]), chain(&["XMQ"])],
            vec![
                chain(&["XMI1P", "XMI2P"]),
                switches("P"),
                chain(&["XMPDP"]),
                chain(&["XMBU"]),
                chain(&["XMBS"]),
            ],
        ],
    };
    let mim = |left: &str, right: &str, columns: usize, rows: usize| MimPair {
        left: left.into(),
        right: right.into(),
        columns,
        rows,
    };
    let mirror = [
        ("INP", "INN"),
        ("OUTP", "OUTN"),
        ("X1", "X2"),
        ("ZP", "ZN"),
        ("RPA", "RNA"),
        ("RPB", "RNB"),
        ("RP1", "RN1"),
    ];
    CellPlan {
        bands: vec![
            Band::one(nfets),
            Band::one(pair),
            Band::one(cmfb),
            Band::one(pfets),
        ],
        mims: vec![
            mim("XCSP", "XCSN", 1, 4),
            mim("XCRP", "XCRN", 2, 4),
            mim("XCCP", "XCCN", 4, 6),
        ],
        mirror: mirror.iter().map(|(a, b)| (a.to_string(), b.to_string())).collect(),
    }
}
