// wedge-ibis library

pub mod charge;
pub mod extract;
pub mod figures;
pub mod ibis;
pub mod kit;
pub mod netlist;
pub mod pad;
pub mod pending;
pub mod playback;
pub mod reference;
pub mod simulate;
pub mod spice;
pub mod timing;
pub mod verify;
