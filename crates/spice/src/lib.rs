pub mod deck;
pub mod extract;
pub mod lvs;
pub mod measure;
pub mod netlist;
