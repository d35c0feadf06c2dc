(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "counter")
 (DIVIDER /)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "dw_dfxtp_1")
  (INSTANCE _43_)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.3303::0.3303) (0.3141::0.3141))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (posedge CLK) (-0.0001::0.0020))
    (HOLD (negedge D) (posedge CLK) (0.0000::0.0000))
    (SETUP (posedge D) (posedge CLK) (0.0774::0.0774))
    (SETUP (negedge D) (posedge CLK) (0.0915:-0.0010:0.0922))
  )
 )
)
