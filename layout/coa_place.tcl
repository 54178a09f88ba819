# ==============================================================================
# coa_place.tcl       Row placement of the amplifier devices
# ==============================================================================

# Rows run from bottom to top and devices from left to right, named as in the
# netlists with or without the leading X. A row holds one well, or several
# wells side by side in the order given. An entry @NAME is the matched group
# NAME of the sizing (recamp.placement), drawn as a common-centroid array of
# single fingers with a dummy at each end of every row; M10 and M13 take two
# wells of their own in their groups. A transistor written NAME:FINGERS is
# drawn in parts, one of that many fingers at each place it is listed, and
# NAME:* in even shares.

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

set supply_net  vdd
set ground_net  vss

# ------------------------------------------------------------------------------
# Net classes
# ------------------------------------------------------------------------------

# The transimpedance node swings about a million volts per ampere of input
# and the signal path some thousands, while the servo, the reference and the
# buffer's level servo hold slow nets. Wiring between these classes closes
# slow loops around the amplifier, and wiring between the two hold loops and
# the integrator couples their loops, so a ground track or trunk runs between
# any two classes. The cascode gates are held by weak diodes and follow the
# cascode sources through the gates of M15 and M16, so they are kept off the
# other biases. Swinging tracks come lowest, which keeps their columns short
# where one device joins two classes.
set net_classes(coa) {
    transimpedance  {z cc}
    cascode         {pcas ncas}
    signal          {s15 s16 g5 g7 d5 d7 m sn sp wp wn in outn outp x y}
    common          *
    hold_n          {sg n1 nt}
    hold_p          {sq p1 pt}
    integrator      {sv sr so o1 o2 o3}
    well_driver     {wd wq wa wb}
    reference       {vref ra rb}
    level_servo     {xa va tv xa1 va1 vc}
}

# ------------------------------------------------------------------------------
# Wide tracks
# ------------------------------------------------------------------------------

# Channel tracks are 0.2 um wide but for the supplies and the return node,
# which are 1.2 um wide. The return node carries the whole feedback current
# of the input stage, and a series resistance there raises the loop gain
# (design review F1), so the buffer's output devices MV10 and MV6 sit
# between the two input groups, which reach it from their near ends.
set wide_nets(coa) {vr}

# ------------------------------------------------------------------------------
# Output stage
# ------------------------------------------------------------------------------

set placement(coa_gm) {
    {@k_mirror M34  M35  M36  M20  M38}
    {@pair     M24  M25  M18  M21  M37  M19}
    {M30  M31  M32  M33}
}

# ------------------------------------------------------------------------------
# Amplifier
# ------------------------------------------------------------------------------

# The capacitors lie in the lowest row, which no trunk has to cross. The
# buffer, the reference, the bias, the well driver and the integrator fill
# the rows above, the hold loops with M15 and M16 follow, and the two mirror
# groups share the row under the input groups, so in, vr, g5, g7, d5 and d7
# stay within the top two rows. The output stage is on top, beside the input
# groups and under the port pins, which keeps z short.
set placement(coa) {
    {CWN   CC   CWP}
    {MV4:* MV5:* MO3  MO4}
    {MV4:* MV5:* MO6  MO7}
    {@buffer_pair MVC1 MVC2 MV3  MVB2 MCV  MV9  MV8  MRA3 MRB3 RRA  RRB}
    {MVB1  MRA1 MRB1 MB1  MB2  MB5  MB7  MB9  MV11 MV7  MRA2 MRB2 MB4  MB6  MB3  MB8
     MB10}
    {RW}
    {RP    RN   MW5  MW1  MW2  MW6  MW8  MW9  CHN  CHP}
    {MW3   MW4  MW7  MS2  MS1  MN4  MN3  MO1  MO2}
    {MCS   MCR  RS   MO9  MO8  MO5  MS3  MCU}
    {M15   MP5  MP1  MP2  M16  M17  MN1  MN2  MN5  MP3  MP4  MSP}
    {M1    @mirror_p M4 @mirror_n}
    {@input_n MV10 MV6  @input_p GM}
}
