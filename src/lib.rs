pub mod characterise;
pub mod check;
#[cfg(test)]
mod fixtures;
pub mod kit;
pub mod liberty;
pub mod outputs;
pub mod run;
pub mod sim;
#[cfg(test)]
mod three_state_tests;
