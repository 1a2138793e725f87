Via pads at the ladder's sense gates
====================================

The first drawing of the ladder's sense gates failed Magic's met1 spacing rule
(m1.2) at the gate contacts, where the tall met1 pad of a via1 came too close
to the source and drain strips of the 1 um transistors. The via
helpers in layout/draw.tcl now take a "wide" pad, 0.32 um by 0.26 um, which
fits between the strips, and pga_ladder uses it at every gate contact. The
ladder's drc check then passes in `signoff run signoff/pga_ladder.toml`.
