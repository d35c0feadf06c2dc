include = "signoff/kit.limits.toml"

[[corner]]
name = "tt_025C_1v80"
lib = ["liberty/tt_025C_1v80/sky130_fd_sc_hd__*.lib"]

[library]
cells = ["sky130_fd_sc_hd__dfxtp_1"]
parasitics = "c"
