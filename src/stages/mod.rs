// Flow stages

pub mod cells;
pub mod grid;
pub mod inversion;
pub mod paths;
pub mod predict;
pub mod step;
pub mod train;
pub mod verify;


