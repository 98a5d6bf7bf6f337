// Ebcor library

pub mod cells;
pub mod deck;
pub mod flow;
pub mod kit;
pub mod liberty;
pub mod lookup;
pub mod mapping;
pub mod netlist;
pub mod paths;
pub mod pod;
pub mod pool;
pub mod sta;
pub mod stages;
pub mod table;
pub mod verify;
