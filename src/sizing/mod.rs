//! Sizing of the stage's cells

pub mod cells;
pub mod comparator;
pub mod kit_facts;
pub mod opamp;
pub mod stage;
pub mod step;
pub mod switches;
pub mod tables;
