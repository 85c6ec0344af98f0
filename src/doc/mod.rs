//! Pictures of the user guide

pub mod pictures;
pub mod plots;
