// Checks of the written models and of the solver settings

pub mod columns;
pub mod levels;
pub mod round_trip;
pub mod study;
