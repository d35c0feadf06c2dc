(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "counter")
 (DIVIDER /)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "dw_dfxtp_1")
  (INSTANCE _44_)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.3303::0.3303) (0.3141::0.3141))
   )
  )
 )
)
