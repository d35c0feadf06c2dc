(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "counter")
 (DATE "Tue Dec 22 17:08:52 2026")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (VERSION "3.1.0")
 (DIVIDER /)
 (VOLTAGE 1.800::1.800)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "counter")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT clk _40_/CLK (0.0000::0.0000))
    (INTERCONNECT clk _41_/CLK (0.0000::0.0000))
    (INTERCONNECT clk _42_/CLK (0.0000::0.0000))
    (INTERCONNECT clk _43_/CLK (0.0000::0.0000))
    (INTERCONNECT clk _44_/CLK (0.0000::0.0000))
    (INTERCONNECT clk _45_/CLK (0.0000::0.0000))
    (INTERCONNECT clk _46_/CLK (0.0000::0.0000))
    (INTERCONNECT clk _47_/CLK (0.0000::0.0000))
    (INTERCONNECT clk _48_/CLK (0.0000::0.0000))
    (INTERCONNECT clk _49_/CLK (0.0000::0.0000))
    (INTERCONNECT clk _50_/CLK (0.0000::0.0000))
    (INTERCONNECT rst _25_/A (0.0000::0.0000))
    (INTERCONNECT rst _26_/B1 (0.0000::0.0000))
    (INTERCONNECT rst _29_/A (0.0000::0.0000))
    (INTERCONNECT rst _30_/B1 (0.0000::0.0000))
    (INTERCONNECT rst _33_/A (0.0000::0.0000))
    (INTERCONNECT rst _35_/A (0.0000::0.0000))
    (INTERCONNECT rst _36_/B1 (0.0000::0.0000))
    (INTERCONNECT rst _38_/B1 (0.0000::0.0000))
    (INTERCONNECT en _49_/D (0.0000::0.0000))
    (INTERCONNECT din _50_/D (0.0000::0.0000))
    (INTERCONNECT _20_/X _32_/B (0.0000::0.0000))
    (INTERCONNECT _20_/X _35_/B (0.0000::0.0000))
    (INTERCONNECT _21_/X _22_/C (0.0000::0.0000))
    (INTERCONNECT _21_/X _28_/A2 (0.0000::0.0000))
    (INTERCONNECT _21_/X _30_/A2 (0.0000::0.0000))
    (INTERCONNECT _21_/X _31_/A2 (0.0000::0.0000))
    (INTERCONNECT _21_/X _33_/B (0.0000::0.0000))
    (INTERCONNECT _22_/X _23_/C (0.0000::0.0000))
    (INTERCONNECT _22_/X _24_/A2 (0.0000::0.0000))
    (INTERCONNECT _22_/X _26_/A2 (0.0000::0.0000))
    (INTERCONNECT _22_/X _27_/A2 (0.0000::0.0000))
    (INTERCONNECT _22_/X _29_/B (0.0000::0.0000))
    (INTERCONNECT _22_/X _38_/A4 (0.0000::0.0000))
    (INTERCONNECT _23_/X _25_/B (0.0000::0.0000))
    (INTERCONNECT _23_/X _39_/A2 (0.0000::0.0000))
    (INTERCONNECT _24_/Y _25_/C (0.0000::0.0000))
    (INTERCONNECT _25_/Y _47_/D (0.0000::0.0000))
    (INTERCONNECT _26_/Y _27_/B1 (0.0000::0.0000))
    (INTERCONNECT _27_/X _46_/D (0.0000::0.0000))
    (INTERCONNECT _28_/Y _29_/C (0.0000::0.0000))
    (INTERCONNECT _29_/Y _45_/D (0.0000::0.0000))
    (INTERCONNECT _30_/Y _31_/B1 (0.0000::0.0000))
    (INTERCONNECT _31_/X _44_/D (0.0000::0.0000))
    (INTERCONNECT _32_/Y _33_/C (0.0000::0.0000))
    (INTERCONNECT _33_/Y _43_/D (0.0000::0.0000))
    (INTERCONNECT _34_/Y _35_/C (0.0000::0.0000))
    (INTERCONNECT _35_/Y _42_/D (0.0000::0.0000))
    (INTERCONNECT _36_/Y _37_/B1 (0.0000::0.0000))
    (INTERCONNECT _37_/X _41_/D (0.0000::0.0000))
    (INTERCONNECT _38_/Y _39_/B1 (0.0000::0.0000))
    (INTERCONNECT _39_/X _48_/D (0.0000::0.0000))
    (INTERCONNECT _40_/Q dout (0.0000::0.0000))
    (INTERCONNECT _41_/Q _20_/B (0.0000::0.0000))
    (INTERCONNECT _41_/Q _21_/B (0.0000::0.0000))
    (INTERCONNECT _41_/Q _34_/A2 (0.0000::0.0000))
    (INTERCONNECT _41_/Q _36_/A2 (0.0000::0.0000))
    (INTERCONNECT _41_/Q _37_/A2 (0.0000::0.0000))
    (INTERCONNECT _41_/Q count[0] (0.0000::0.0000))
    (INTERCONNECT _42_/Q _20_/C (0.0000::0.0000))
    (INTERCONNECT _42_/Q _21_/C (0.0000::0.0000))
    (INTERCONNECT _42_/Q _34_/B1 (0.0000::0.0000))
    (INTERCONNECT _42_/Q count[1] (0.0000::0.0000))
    (INTERCONNECT _43_/Q _21_/D (0.0000::0.0000))
    (INTERCONNECT _43_/Q _32_/A (0.0000::0.0000))
    (INTERCONNECT _43_/Q count[2] (0.0000::0.0000))
    (INTERCONNECT _44_/Q _22_/A (0.0000::0.0000))
    (INTERCONNECT _44_/Q _28_/A1 (0.0000::0.0000))
    (INTERCONNECT _44_/Q _30_/A1 (0.0000::0.0000))
    (INTERCONNECT _44_/Q _31_/A1 (0.0000::0.0000))
    (INTERCONNECT _44_/Q count[3] (0.0000::0.0000))
    (INTERCONNECT _45_/Q _22_/B (0.0000::0.0000))
    (INTERCONNECT _45_/Q _28_/B1 (0.0000::0.0000))
    (INTERCONNECT _45_/Q count[4] (0.0000::0.0000))
    (INTERCONNECT _46_/Q _23_/A (0.0000::0.0000))
    (INTERCONNECT _46_/Q _24_/A1 (0.0000::0.0000))
    (INTERCONNECT _46_/Q _26_/A1 (0.0000::0.0000))
    (INTERCONNECT _46_/Q _27_/A1 (0.0000::0.0000))
    (INTERCONNECT _46_/Q _38_/A2 (0.0000::0.0000))
    (INTERCONNECT _46_/Q count[5] (0.0000::0.0000))
    (INTERCONNECT _47_/Q _23_/B (0.0000::0.0000))
    (INTERCONNECT _47_/Q _24_/B1 (0.0000::0.0000))
    (INTERCONNECT _47_/Q _38_/A3 (0.0000::0.0000))
    (INTERCONNECT _47_/Q count[6] (0.0000::0.0000))
    (INTERCONNECT _48_/Q _38_/A1 (0.0000::0.0000))
    (INTERCONNECT _48_/Q _39_/A1 (0.0000::0.0000))
    (INTERCONNECT _48_/Q count[7] (0.0000::0.0000))
    (INTERCONNECT _49_/Q _20_/A (0.0000::0.0000))
    (INTERCONNECT _49_/Q _21_/A (0.0000::0.0000))
    (INTERCONNECT _49_/Q _34_/A1 (0.0000::0.0000))
    (INTERCONNECT _49_/Q _36_/A1 (0.0000::0.0000))
    (INTERCONNECT _49_/Q _37_/A1 (0.0000::0.0000))
    (INTERCONNECT _50_/Q _40_/D (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__and3_1")
  (INSTANCE _20_)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.1739::0.1739) (0.1597::0.1597))
    (IOPATH B X (0.1898::0.1898) (0.1873::0.1873))
    (IOPATH C X (0.1805::0.1805) (0.1957::0.1957))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__and4_1")
  (INSTANCE _21_)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.2475::0.2475) (0.1907::0.1907))
    (IOPATH B X (0.2691::0.2691) (0.2240::0.2240))
    (IOPATH C X (0.2611::0.2611) (0.2330::0.2330))
    (IOPATH D X (0.2620::0.2620) (0.2410::0.2410))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__and3_1")
  (INSTANCE _22_)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.2461::0.2461) (0.2002::0.2002))
    (IOPATH B X (0.2377::0.2377) (0.2142::0.2142))
    (IOPATH C X (0.2465::0.2466) (0.2279::0.2304))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__and3_1")
  (INSTANCE _23_)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.1889::0.1889) (0.1685::0.1685))
    (IOPATH B X (0.1813::0.1813) (0.1818::0.1818))
    (IOPATH C X (0.1878::0.1879) (0.1967::0.1984))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__a21oi_1")
  (INSTANCE _24_)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.1321::0.1321) (0.0812::0.0812))
    (IOPATH A2 Y (0.1432::0.1447) (0.0822::0.0823))
    (IOPATH B1 Y (0.1169::0.1169) (0.0504::0.0504))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nor3_1")
  (INSTANCE _25_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.1691::0.1691) (0.0575::0.0575))
    (IOPATH B Y (0.1345::0.1358) (0.0464::0.0466))
    (IOPATH C Y (0.0996::0.1035) (0.0432::0.0466))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__a21oi_1")
  (INSTANCE _26_)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.1314::0.1314) (0.0824::0.0824))
    (IOPATH A2 Y (0.1425::0.1440) (0.0832::0.0833))
    (IOPATH B1 Y (0.1251::0.1251) (0.0467::0.0467))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__o21a_1")
  (INSTANCE _27_)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 X (0.1357::0.1357) (0.1883::0.1883))
    (IOPATH A2 X (0.1164::0.1164) (0.1662::0.1677))
    (IOPATH B1 X (0.1095::0.1152) (0.0872::0.0957))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__a21oi_1")
  (INSTANCE _28_)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.1290::0.1290) (0.0777::0.0777))
    (IOPATH A2 Y (0.1391::0.1412) (0.0785::0.0786))
    (IOPATH B1 Y (0.1138::0.1138) (0.0463::0.0463))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nor3_1")
  (INSTANCE _29_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.1691::0.1691) (0.0575::0.0575))
    (IOPATH B Y (0.1469::0.1482) (0.0626::0.0626))
    (IOPATH C Y (0.0982::0.1023) (0.0432::0.0465))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__a21oi_1")
  (INSTANCE _30_)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.1283::0.1283) (0.0788::0.0788))
    (IOPATH A2 Y (0.1384::0.1405) (0.0795::0.0796))
    (IOPATH B1 Y (0.1251::0.1251) (0.0467::0.0467))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__o21a_1")
  (INSTANCE _31_)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 X (0.1311::0.1311) (0.1855::0.1855))
    (IOPATH A2 X (0.1129::0.1129) (0.1619::0.1641))
    (IOPATH B1 X (0.1095::0.1152) (0.0872::0.0941))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nor2_1")
  (INSTANCE _32_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.1019::0.1019) (0.0536::0.0536))
    (IOPATH B Y (0.0764::0.0776) (0.0394::0.0395))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nor3_1")
  (INSTANCE _33_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.1691::0.1691) (0.0575::0.0575))
    (IOPATH B Y (0.1430::0.1450) (0.0601::0.0602))
    (IOPATH C Y (0.0945::0.0971) (0.0410::0.0412))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__a21oi_1")
  (INSTANCE _34_)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.1243::0.1243) (0.0715::0.0715))
    (IOPATH A2 Y (0.1487::0.1487) (0.0841::0.0841))
    (IOPATH B1 Y (0.1159::0.1159) (0.0493::0.0493))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nor3_1")
  (INSTANCE _35_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.1691::0.1691) (0.0575::0.0575))
    (IOPATH B Y (0.1344::0.1357) (0.0462::0.0464))
    (IOPATH C Y (0.0992::0.1012) (0.0432::0.0466))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__a21oi_1")
  (INSTANCE _36_)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.1236::0.1236) (0.0725::0.0725))
    (IOPATH A2 Y (0.1480::0.1480) (0.0851::0.0851))
    (IOPATH B1 Y (0.1251::0.1251) (0.0467::0.0467))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__o21a_1")
  (INSTANCE _37_)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 X (0.1238::0.1238) (0.1811::0.1811))
    (IOPATH A2 X (0.1182::0.1182) (0.1718::0.1718))
    (IOPATH B1 X (0.1094::0.1152) (0.0872::0.0924))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__a41oi_1")
  (INSTANCE _38_)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.1506::0.1506) (0.1017::0.1017))
    (IOPATH A2 Y (0.1862::0.1862) (0.1256::0.1256))
    (IOPATH A3 Y (0.1993::0.1993) (0.1195::0.1195))
    (IOPATH A4 Y (0.2057::0.2074) (0.1266::0.1266))
    (IOPATH B1 Y (0.1694::0.1694) (0.0500::0.0500))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__o21a_1")
  (INSTANCE _39_)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 X (0.1221::0.1221) (0.1807::0.1807))
    (IOPATH A2 X (0.0974::0.0977) (0.1527::0.1540))
    (IOPATH B1 X (0.1168::0.1279) (0.0891::0.1096))
   )
  )
 )
 (CELL
  (CELLTYPE "dw_dfxtp_1")
  (INSTANCE _40_)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.2570::0.2570) (0.2684::0.2684))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (posedge CLK) (-0.0379::-0.0379))
    (HOLD (negedge D) (posedge CLK) (-0.0232::-0.0232))
    (SETUP (posedge D) (posedge CLK) (0.0779::0.0779))
    (SETUP (negedge D) (posedge CLK) (0.0932::0.0932))
  )
 )
 (CELL
  (CELLTYPE "dw_dfxtp_1")
  (INSTANCE _41_)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.3303::0.3303) (0.3141::0.3141))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (posedge CLK) (-0.0374::-0.0374))
    (HOLD (negedge D) (posedge CLK) (-0.0215::-0.0222))
    (SETUP (posedge D) (posedge CLK) (0.0774::0.0774))
    (SETUP (negedge D) (posedge CLK) (0.0915::0.0922))
  )
 )
 (CELL
  (CELLTYPE "dw_dfxtp_1")
  (INSTANCE _42_)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.2975::0.2975) (0.2962::0.2962))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (posedge CLK) (-0.0459::-0.0460))
    (HOLD (negedge D) (posedge CLK) (-0.0219::-0.0230))
    (SETUP (posedge D) (posedge CLK) (0.0859::0.0860))
    (SETUP (negedge D) (posedge CLK) (0.0919::0.0930))
  )
 )
 (CELL
  (CELLTYPE "dw_dfxtp_1")
  (INSTANCE _43_)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.2868::0.2868) (0.2903::0.2903))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (posedge CLK) (-0.0459::-0.0460))
    (HOLD (negedge D) (posedge CLK) (-0.0217::-0.0232))
    (SETUP (posedge D) (posedge CLK) (0.0859::0.0860))
    (SETUP (negedge D) (posedge CLK) (0.0917::0.0932))
  )
 )
 (CELL
  (CELLTYPE "dw_dfxtp_1")
  (INSTANCE _44_)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.3187::0.3187) (0.3084::0.3084))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (posedge CLK) (-0.0373::-0.0375))
    (HOLD (negedge D) (posedge CLK) (-0.0215::-0.0222))
    (SETUP (posedge D) (posedge CLK) (0.0773::0.0775))
    (SETUP (negedge D) (posedge CLK) (0.0915::0.0922))
  )
 )
 (CELL
  (CELLTYPE "dw_dfxtp_1")
  (INSTANCE _45_)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.2864::0.2864) (0.2896::0.2896))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (posedge CLK) (-0.0459::-0.0460))
    (HOLD (negedge D) (posedge CLK) (-0.0220::-0.0235))
    (SETUP (posedge D) (posedge CLK) (0.0859::0.0860))
    (SETUP (negedge D) (posedge CLK) (0.0920::0.0935))
  )
 )
 (CELL
  (CELLTYPE "dw_dfxtp_1")
  (INSTANCE _46_)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.3347::0.3347) (0.3172::0.3172))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (posedge CLK) (-0.0374::-0.0375))
    (HOLD (negedge D) (posedge CLK) (-0.0215::-0.0222))
    (SETUP (posedge D) (posedge CLK) (0.0774::0.0775))
    (SETUP (negedge D) (posedge CLK) (0.0915::0.0922))
  )
 )
 (CELL
  (CELLTYPE "dw_dfxtp_1")
  (INSTANCE _47_)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.3028::0.3028) (0.2990::0.2990))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (posedge CLK) (-0.0459::-0.0460))
    (HOLD (negedge D) (posedge CLK) (-0.0219::-0.0230))
    (SETUP (posedge D) (posedge CLK) (0.0859::0.0860))
    (SETUP (negedge D) (posedge CLK) (0.0919::0.0930))
  )
 )
 (CELL
  (CELLTYPE "dw_dfxtp_1")
  (INSTANCE _48_)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.2913::0.2913) (0.2933::0.2933))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (posedge CLK) (-0.0373::-0.0375))
    (HOLD (negedge D) (posedge CLK) (-0.0215::-0.0222))
    (SETUP (posedge D) (posedge CLK) (0.0773::0.0775))
    (SETUP (negedge D) (posedge CLK) (0.0915::0.0922))
  )
 )
 (CELL
  (CELLTYPE "dw_dfxtp_1")
  (INSTANCE _49_)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.2954::0.2954) (0.2946::0.2946))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (posedge CLK) (-0.0450::-0.0450))
    (HOLD (negedge D) (posedge CLK) (-0.0300::-0.0300))
    (SETUP (posedge D) (posedge CLK) (0.0850::0.0850))
    (SETUP (negedge D) (posedge CLK) (0.1000::0.1000))
  )
 )
 (CELL
  (CELLTYPE "dw_dfxtp_1")
  (INSTANCE _50_)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.2296::0.2296) (0.2437::0.2437))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (posedge CLK) (-0.0450::-0.0450))
    (HOLD (negedge D) (posedge CLK) (-0.0300::-0.0300))
    (SETUP (posedge D) (posedge CLK) (0.0850::0.0850))
    (SETUP (negedge D) (posedge CLK) (0.1000::0.1000))
  )
 )
)
