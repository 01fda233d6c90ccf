* a cell with rail ports and no devices, and no TOML that names it a tap
.subckt RAILS_ONLY VPWR VGND $ refused
.ends
