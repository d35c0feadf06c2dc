(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "counter")
 (DIVIDER /)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "dw_dfxtp_1")
  (INSTANCE _44_)
  (TIMINGCHECK
    (SETUP (negedge D) (posedge CLK) (-0.0120::-0.0110))
    (SETUP (posedge D) (posedge CLK) (0.0774::0.0774))
    (HOLD (negedge D) (posedge CLK) (0.0215::0.0222))
    (HOLD (posedge D) (posedge CLK) (-0.0373::-0.0375))
  )
 )
)
