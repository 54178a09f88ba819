# ==============================================================================
# coa_place.tcl       Row placement of the amplifier devices
# ==============================================================================

# Rows run from bottom to top and devices from left to right, named as in the
# netlists with or without the leading X. A row holds one well, or several
# wells side by side in the order given. Matched rows end in their dummies.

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
    {GM    CC}
    {MV8   MV9  MV10 MCR  MCV  MD11 M12  M13  M14  MD12 M4   M16  M17  MB3
     MB4   MB6  MB8  MB10 MRA3 MRB3 MV1  MV2  MV3}
    {MV7   MV6  MD5  M2   M5   M6   MD6  MD7  M3   M7   M8   MD8  MRB2 RRA
     RRB   RS}
    {MV11  MV4  MV5  MD9  M9   M10  M11  MD10 M1   M15  MB1  MB2  MB5  MB7
     MB9   MRA1 MRB1 MRA2}
}
