dict set corners tt_025C_1v80 {process tt vdd 1.8 temp 25}
dict set corners ss_100C_1v60 {process ss vdd 1.6 temp 100}
dict set corners ff_n40C_1v95 {process ff vdd 1.95 temp -40}
