// Ebcor library

pub mod table;
pub mod lookup;
pub mod pod;
pub mod liberty;
