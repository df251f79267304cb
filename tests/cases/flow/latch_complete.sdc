for {set k 0} {$k < 4} {incr k} {
  create_clock -name ck$k -period 2.0 -waveform [list [expr {$k * 0.5}] [expr {$k * 0.5 + 1.0}]] [get_ports "ck\[$k\]"]
}
set_input_delay -clock ck0 -max 0.862 [get_ports {d0[*]}]
set_input_delay -clock ck0 -min 0.304 [get_ports {d0[*]}]
set_input_delay -clock ck1 0.5 [get_ports {d1[*]}]
foreach k {2 3} {
  set_input_delay -clock ck$k -max 0.862 [get_ports "d$k\[*\]"]
  set_input_delay -clock ck$k -min 0.304 [get_ports "d$k\[*\]"]
}
