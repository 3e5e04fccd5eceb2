pub mod decks;
pub mod jobs;
pub mod measure;
pub mod ngspice;
pub mod worker;
