# One pocket with a closed p+ ring whose n-well ring is missing while the deep
# n-well under the ring and the hole is drawn. The deep n-well comes in the
# pieces of a ring and its hole, so that the pocket's piece of the well grid
# has deep n-well on all four sides. cut_ring is the same p+ ring with a gap
# in its right side.
set layers {
    dnwell {{0 0 1000 150} {0 850 1000 1000} {0 150 150 850} {850 150 1000 850} {150 150 850 850}}
    psubdiff {{200 200 800 230} {200 770 800 800} {200 230 230 770} {770 230 800 770}}
    ndiff {{300 300 310 400} {315 300 330 400} {335 300 350 400} {355 300 370 400}}
    nmoslvt {{310 300 315 400} {330 300 335 400} {350 300 355 400}}
}
set cut_ring {{200 200 800 230} {200 770 800 800} {200 230 230 770} {770 230 800 450} {770 550 800 770}}
set devices {
    {x 310 y 300 gate S1 nodes S1 dummy 1}
    {x 330 y 300 gate G1 nodes {D1 S1} dummy 0}
    {x 350 y 300 gate S1 nodes S1 dummy 1}
}
set instances {
    xm1_p1_u1 {290 290 380 410}
}
