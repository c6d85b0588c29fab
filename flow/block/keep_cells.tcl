# eliminate_dead_logic follows one driver of a net, so without this it drops the cone behind the
# other driver of each tri-state bus. Our cells also keep the size and pin order they were drawn with.
# global_connect skips instances that are not to be touched, so their rails are joined first.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch [get_cells -filter "ref_name =~ cmos_*" *]
