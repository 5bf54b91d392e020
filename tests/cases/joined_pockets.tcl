# Two units of different devices in one hole of the n-well, inside one closed
# p+ ring over the deep n-well. Coordinates are in Magic's internal units.
set layers {
    dnwell {{0 0 1000 1000}}
    nwell {{0 0 1000 150} {0 850 1000 1000} {0 150 150 850} {850 150 1000 850}}
    psubdiff {{200 200 800 230} {200 770 800 800} {200 230 230 770} {770 230 800 770}}
    ndiff {
        {300 300 310 400} {315 300 330 400} {335 300 350 400} {355 300 370 400}
        {300 500 310 600} {315 500 330 600} {335 500 350 600} {355 500 370 600}
    }
    nmoslvt {
        {310 300 315 400} {330 300 335 400} {350 300 355 400}
        {310 500 315 600} {330 500 335 600} {350 500 355 600}
    }
}
set devices {
    {x 310 y 300 gate S1 nodes S1 dummy 1}
    {x 330 y 300 gate G1 nodes {D1 S1} dummy 0}
    {x 350 y 300 gate S1 nodes S1 dummy 1}
    {x 310 y 500 gate S2 nodes S2 dummy 1}
    {x 330 y 500 gate G2 nodes {D2 S2} dummy 0}
    {x 350 y 500 gate S2 nodes S2 dummy 1}
}
set instances {
    xm1_p1_u1 {290 290 380 410}
    xm2_p1_u1 {290 490 380 610}
}
