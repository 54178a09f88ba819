# ==============================================================================
# coa_place.tcl       Row placement of the amplifier devices
# ==============================================================================

# Rows run from bottom to top and devices from left to right, named as in the
# netlists with or without the leading X. A row holds one well, or several
# wells side by side in the order given. Matched rows end in their dummies.
# A transistor written NAME:FINGERS is drawn in parts, one of that many
# fingers at each place it is listed, so M10 and M13 each get two wells on
# their own net, one on either side of their mirror.

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

set supply_net  vdd
set ground_net  vss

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

set placement(coa) {
    {GM    CC   CWP  CWN  MB4  MB6  RRA  RRB  MB1  MB2  MB5  MB7  MB9  MRB1}
    {MW3   MW4  MW7  MO3  MO4  MO6  MO7  MS2  MS1  MN3  MN4  MP5  MP1  MP2}
    {MCS   MO9  MO8  MO5  MO1  MO2  MS3  MP4  MP3  MSP  MW8  MW9  RP   RN
     MW5   MW1  RW   MW2  MW6  MN5  MN1  MN2}
    {MV1   MV2  MV3  MCV  MB3  MB8  MB10 MRA3 MRB3 M4   M16  M17  M13:7
     MD11  M12  M14  MD12 M13:7}
    {MRB2  MCR  RS   MV10 MV9  MV8  MV11 MV7  MV6  MD5  M2   M2B  M5   M6
     MD6   MD7  M3   M3B  M7   M8   MD8}
    {MV4   MV5  MRA1 M1   M15  MRA2 M10:7     MD9  M9   M11  MD10 M10:7}
}
