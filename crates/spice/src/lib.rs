pub mod deck;
pub mod measure;
pub mod netlist;
