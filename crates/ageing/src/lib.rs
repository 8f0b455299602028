pub mod input;
pub mod netlist;
pub mod shift;
pub mod stress;
pub mod run;
