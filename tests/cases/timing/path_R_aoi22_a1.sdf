// write_sdf -digits 4 output of OpenSTA for tests/cases/timing/path_R_aoi22_a1.toml, its s1 delays set to 22.41 and 19.61 ps and the IOPATH of s3 garbled for the SDF reader tests
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "path_R_aoi22_a1")
 (PROGRAM "written by hand")
 (DIVIDER /)
 (TIMESCALE 1ps)
 (CELL
  (CELLTYPE "path_R_aoi22_a1")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT in s1/A (0.0000::0.0000))
    (INTERCONNECT s1/Y s2/A1 (1.5882::1.5882) (1.5785::1.5785))
   )
  )
 )
 (CELL
  (CELLTYPE "INVx1_ASAP7_75t_R")
  (INSTANCE s1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (22.3342::22.4100) (19.6100:19.5979:19.5000))
   )
  )
 )
 (CELL
  (CELLTYPE "AOI22xp33_ASAP7_75t_R")
  (INSTANCE s2)
  (DELAY
   (ABSOLUTE
    (COND (A2 & ~B1 & ~B2)
     (IOPATH A1 Y (48.1566::48.1566) (47.9501::47.9501)))
    (IOPATH A1 Y (59.8930::59.8930) (47.9652::47.9652))
   )
  )
 )
 (CELL
  (CELLTYPE "INVx1_ASAP7_75t_R")
  (INSTANCE s3)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (41.6854:4l.9:42.4392) (37.7130::44.0877))
   )
  )
 )
 (CELL
  (CELLTYPE "INVx1_ASAP7_75t_R")
  (INSTANCE s4)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (17.2766::17.2766) (15.0012::15.1034))
   )
  )
 )
)
