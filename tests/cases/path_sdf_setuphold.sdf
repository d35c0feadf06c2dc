(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "counter")
 (DIVIDER /)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "dw_dfxtp_1")
  (INSTANCE _44_)
  (TIMINGCHECK
    (SETUPHOLD (posedge D) (posedge CLK) (0.0774::0.0774) (-0.0373::-0.0375))
    (SETUPHOLD (COND rst_n (negedge D)) (posedge CLK) (0.0915::0.0922) (-0.0215::-0.0222) (SCOND rst_n))
    (WIDTH (posedge CLK) (0.1500::0.1500))
  )
 )
)
