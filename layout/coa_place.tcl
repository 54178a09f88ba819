# ==============================================================================
# coa_place.tcl       Row placement of the amplifier devices
# ==============================================================================

# Rows run from bottom to top and devices from left to right, named as in the
# netlists with or without the leading X. A row holds one well, or several
# wells side by side in the order given. Matched rows end in their dummies.
# A transistor written NAME:FINGERS is drawn in parts, one of that many
# fingers at each place it is listed, and NAME:* in even shares, so M10 and
# M13 each get two wells on their own net, one on either side of their mirror.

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
# Output stage
# ------------------------------------------------------------------------------

set placement(coa_gm) {
    {MD3  M26  M27  M29  M28  MD4}
    {M34  M35  M36  M20  M38}
    {MD1  M22  M23  MD2}
    {M24  M25  M18  M21  M37  M19}
    {M30  M31  M32  M33}
}

# ------------------------------------------------------------------------------
# Amplifier
# ------------------------------------------------------------------------------

# The reference, the level servo, the well driver and the integrator fill the
# lower rows, the hold loops with their Miller capacitors sit above them, and
# the p-mirror, input and n-mirror rows follow, so the hold loops reach g5,
# g7, sn and sp over one or two channels. The output stage is on top, where
# the port pins are.
set placement(coa) {
    {MV1   MV2  MVC1 MVC2 MV3  MVB2 MCV  MRA3 MRB3 RRA  RRB}
    {MV4:* MV5:* MVB1 MRA1 MRB1 MRA2 MRB2}
    {MV4:* MV5:*}
    {MW3   MW4  MW7  MW8  MW9}
    {RP    RN   MW5  MW1  RW   MW2  MW6  CWP  CWN}
    {MCS   MO9  MO8  MO5  MO1  MO2  MS3  MO3  MO4  MO6  MO7  MS2}
    {RS    MCR  XCHN MS1  MN4  MN3  MN1  MN2  MN5  MP3  MP4  MSP  MP5  MP1
     MP2   XCHP}
    {M15   M1   M10:*     MD9  M9   M11  MD10 M10:*}
    {MV10  MV9  MV8  MV11 MV7  MV6  MD5  M2   M2B  M5   M6   MD6  MD7  M3
     M3B   M7   M8   MD8}
    {M16   M17  M4   M13:*     MD11 M12  M14  MD12 M13:*}
    {MB1   MB2  MB5  MB7  MB9  MB4  MB6  MB3  MB8  MB10 CC   GM}
}
