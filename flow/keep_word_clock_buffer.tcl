# The word clock's generated clock sits on this buffer, so buffer removal must leave it.
set_dont_touch [get_cells -hierarchical *u_word_clock_buffer]
