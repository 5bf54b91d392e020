# One pocket whose p+ ring has a gap in its right side, inside a thin n-well
# ring over the deep n-well. The substrate's outer p+ ring abuts the n-well
# ring from outside, so a path through the gap meets the n-well but is
# stopped by the outer ring before the edge of the pocket's window.
set layers {
    dnwell {{120 120 880 880}}
    nwell {{110 110 890 150} {110 850 890 890} {110 150 150 850} {850 150 890 850}}
    psubdiff {
        {80 80 920 110} {80 890 920 920} {80 110 110 890} {890 110 920 890}
        {200 200 800 230} {200 770 800 800} {200 230 230 770} {770 230 800 450} {770 550 800 770}
    }
    ndiff {{300 300 310 400} {315 300 330 400} {335 300 350 400} {355 300 370 400}}
    nmoslvt {{310 300 315 400} {330 300 335 400} {350 300 355 400}}
}
set devices {
    {x 310 y 300 gate S1 nodes S1 dummy 1}
    {x 330 y 300 gate G1 nodes {D1 S1} dummy 0}
    {x 350 y 300 gate S1 nodes S1 dummy 1}
}
set instances {
    xm1_p1_u1 {290 290 380 410}
}
