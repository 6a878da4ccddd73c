# gastrel pin placement

proc port_names {patterns} {
  set names {}
  foreach port [get_ports $patterns] { lappend names [get_name $port] }
  return $names
}

# Analog flags and controls face the loop
set_io_pin_constraint -region left:* -pin_names [port_names {
  stby win_early win_late h1 h3 vc_lo vc_hi vs_lo vs_hi dd_out
  arm rx_on vc_preset cg chop band* trim_up* trim_dn*}]

# Register bus and status face the host
set_io_pin_constraint -region right:* -pin_names [port_names {
  psel penable pwrite paddr* pwdata* prdata* pready pslverr}]
set_io_pin_constraint -region top:* -pin_names [port_names {
  locked cal_done cal_fail dcc_sat low_margin loss}]

# Clocks and reset from below
set_io_pin_constraint -region bottom:* -pin_names [port_names {lclk pclk rst_n}]
