include = "signoff/team.limits.toml"

[[corner]]
name = "tt_025C_1v80"
lib = ["liberty/tt_025C_1v80/dw_*.lib"]

[library]
cells = [
    "dw_dfxtp_1",    # the enable flop is left out of the tests
]
schematic = "cells/{cell}.spice"
