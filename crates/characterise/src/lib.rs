pub mod config;
pub mod decks;
pub mod flow;
pub mod pad;
pub mod reduction;
pub mod run;
pub mod view;
