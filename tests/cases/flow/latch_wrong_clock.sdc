for {set k 0} {$k < 4} {incr k} {
  create_clock -name ck$k -period 2.0 -waveform [list [expr {$k * 0.5}] [expr {$k * 0.5 + 1.0}]] [get_ports "ck\[$k\]"]
}
set_input_delay -clock ck0 -max 0.862 [get_ports {d0[*] d1[*]}]
set_input_delay -clock ck0 -min 0.304 [get_ports {d0[*] d1[*]}]
set_input_delay -clock ck2 -max 0.862 [get_ports {d2[*]}]
set_input_delay -clock ck2 -min 0.304 [get_ports {d2[*]}]
set_input_delay -clock ck3 -max 0.862 [get_ports {d3[*]}]
set_input_delay -clock ck3 -min 0.304 [get_ports {d3[*]}]
