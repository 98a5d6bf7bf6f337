// Ebcor library

pub mod cells;
pub mod deck;
pub mod flow;
pub mod kit;
pub mod liberty;
pub mod lookup;
pub mod pod;
pub mod pool;
pub mod stages;
pub mod table;
pub mod verify;
