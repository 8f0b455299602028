pub mod interp;
pub mod median;
pub mod timed_path;
pub mod pending;
pub mod point_check;
pub mod sta_read;
pub mod sdf;
pub mod yosys_map;
mod tool;
