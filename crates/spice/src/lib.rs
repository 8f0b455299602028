pub mod deck;
pub mod drivers;
pub mod extract;
pub mod library;
pub mod lvs;
pub mod measure;
pub mod netlist;
