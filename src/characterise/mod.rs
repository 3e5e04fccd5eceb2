pub mod accuracy;
pub mod arcs;
pub mod build;
pub mod execute;
pub mod options;
pub mod plan;
pub mod refine;
