pub mod arcs;
pub mod build;
pub mod compare;
pub mod corners;
pub mod decks;
pub mod evaluate;
pub mod event;
pub mod execute;
#[cfg(test)]
mod fixtures;
pub mod gates;
pub mod independent;
pub mod jobs;
pub mod kit;
pub mod liberty;
pub mod logic;
pub mod measure;
pub mod model;
pub mod plan;
pub mod proof;
pub mod refine;
pub mod release;
pub mod ngspice;
pub mod run;
pub mod tables;
#[cfg(test)]
mod three_state_tests;
pub mod worker;
pub mod zload;
