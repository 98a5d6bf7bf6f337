// Liberty reading and writing

pub(crate) mod function;
mod header;
mod library;
pub(crate) mod reader;
mod writer;

pub use function::evaluate;
pub use header::{KitHeader, check_units, read_cell_grid, read_header};
pub use library::{LibArc, LibCell, LibPin, Library};
pub use writer::write_liberty;
