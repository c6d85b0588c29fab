# Sourced by the flow before it loads the design, at every stage (PLATFORM_TCL), from inside a
# procedure, so the variable is named in the global namespace.
# The latch and the windmill units are set and cleared through their S, R and RST pins, which are the
# cells' data inputs. OpenSTA follows preset and clear arcs only with this variable set, so without it
# the paths through those pins end unconstrained.
set ::sta_preset_clear_arcs_enabled 1
