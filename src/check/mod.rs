pub mod compare;
pub mod evaluate;
pub mod event;
pub mod gates;
pub mod independent;
pub mod proof;
pub mod release;
pub mod zload;
