for {set k 0} {$k < 4} {incr k} {
  create_clock -name ck$k -period 2.0 [get_ports "ck\[$k\]"]
  set_input_delay -clock ck$k -max 0.8.62 [get_ports "d$k\[*\]"]
  set_input_delay -clock ck$k -min 0.304 [get_ports "d$k\[*\]"]
}
