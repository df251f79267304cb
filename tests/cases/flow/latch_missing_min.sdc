for {set k 0} {$k < 4} {incr k} {
  create_clock -name ck$k -period 2.0 -waveform [list [expr {$k * 0.5}] [expr {$k * 0.5 + 1.0}]] [get_ports "ck\[$k\]"]
}
set_input_delay -clock ck0 -max 0.862 [get_ports {d0[*] d1[*] d2[*] d3[*]}]
set_input_delay -clock ck0 -min 0.304 [get_ports {d0[*]}]
set_input_delay -clock ck1 -max 0.862 [get_ports {d1[*]}]
set_input_delay -clock ck1 -min 0.304 [get_ports {d1[*]}]
set_input_delay -clock ck2 -max 0.862 [get_ports {d2[*]}]
set_input_delay -clock ck2 -min 0.304 [get_ports {d2[0] d2[1] d2[2] d2[3] d2[4] d2[6]}]
set_input_delay -clock ck3 -max 0.862 [get_ports {d3[*]}]
set_input_delay -clock ck3 -min 0.304 [get_ports {d3[*]}]
