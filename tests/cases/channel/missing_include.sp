channel bad deck
.include no_such_channel.spice
.control
set num_threads=1
op
.endc
.end
