# worst path of every group, one file for each corner and check
foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    report_checks -path_delay $path_delay -corner $corner -format end -digits 4 \
      > $::env(REPORTS_DIR)/seq_${check}_${corner}.rpt
  }
}

# leave before the flow's images: the offscreen GUI stops on the clock
# tree's dummy load (GUI-0111, clkload0 has no output net) and never returns
exit
