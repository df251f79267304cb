create_clock -name ck0 -period 2.0 [get_ports {ck[0]}]
set_input_delay -clock ck0 -max 0.862 [get_ports {d0[*]
set_input_delay -clock ck0 -min 0.304 [get_ports {d0[*]}]
