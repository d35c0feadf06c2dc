* dog-watch side state @TITLE@
@MODEL_LINES@
.include "@NETLIST@"
@OPTIONS@

vsupply vpwr 0 @VDD@
@SOURCES@
@INSTANCE@
cload q 0 @LOAD@
@NODESET@

.control
set filetype=ascii
@ANALYSIS@
write @RAW@
echo "DW end status=1"
.endc
.end
