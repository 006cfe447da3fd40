# blackbox stubs of the kit cells with the pins in SPICE order, supplies left out
/^\.subckt sg13g2_/ {
  printf "(* blackbox *)\nmodule %s (", $2
  for (i = 3; i <= NF - 2; i++)
    printf "%s%s", $i, (i < NF - 2 ? ", " : "")
  printf ");\n"
  for (i = 3; i <= NF - 2; i++)
    printf "  inout %s;\n", $i
  print "endmodule"
}
