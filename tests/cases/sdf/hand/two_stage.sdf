(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "two_stage")
 (PROGRAM "written by hand")
 (VERSION "1")
 (DIVIDER /)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_1")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.020000::0.030000) (0.010000::0.015000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE u2)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.040000::0.050000) (0.025000::0.036000))
    (IOPATH B Y (0.001000::0.002000) (0.003000::0.004000))
   )
  )
 )
)
