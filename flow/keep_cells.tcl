# hand-instantiated buffers
set_dont_touch [get_cells {clock_buffer reset_buffer}]
