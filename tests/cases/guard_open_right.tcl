# Two pockets, one above the other, in one block of n-well over the deep
# n-well. Each hole has a channel through the n-well to the layout's right
# edge, so both p-wells open into the substrate outside the block, while each
# p+ ring stays closed. Coordinates are in Magic's internal units.
set layers {
    dnwell {{40 40 960 1760}}
    nwell {
        {0 0 1000 150} {0 850 1000 950} {0 1650 1000 1800}
        {0 150 150 850} {0 950 150 1650}
        {850 150 1000 480} {850 520 1000 850}
        {850 950 1000 1280} {850 1320 1000 1650}
    }
    psubdiff {
        {200 200 800 230} {200 770 800 800} {200 230 230 770} {770 230 800 770}
        {200 1000 800 1030} {200 1570 800 1600} {200 1030 230 1570} {770 1030 800 1570}
    }
    ndiff {
        {300 300 310 400} {315 300 330 400} {335 300 350 400} {355 300 370 400}
        {300 1100 310 1200} {315 1100 330 1200} {335 1100 350 1200} {355 1100 370 1200}
    }
    nmoslvt {
        {310 300 315 400} {330 300 335 400} {350 300 355 400}
        {310 1100 315 1200} {330 1100 335 1200} {350 1100 355 1200}
    }
}
set devices {
    {x 310 y 300 gate S1 nodes S1 dummy 1}
    {x 330 y 300 gate G1 nodes {D1 S1} dummy 0}
    {x 350 y 300 gate S1 nodes S1 dummy 1}
    {x 310 y 1100 gate S2 nodes S2 dummy 1}
    {x 330 y 1100 gate G2 nodes {D2 S2} dummy 0}
    {x 350 y 1100 gate S2 nodes S2 dummy 1}
}
set instances {
    xm1_p1_u1 {290 290 380 410}
    xm2_p1_u1 {290 1090 380 1210}
}
