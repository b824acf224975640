# reset buffer free for hold repair
unset_dont_touch [get_cells reset_buffer]
