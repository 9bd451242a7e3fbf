# Layout of lna_core from the kit's device generators. Run by `make layout` in build/layout.

# Device table
#
# Rows are listed from the bottom up. Within a row, slots 0, 1, 2 ... are placed from the
# left edge of the row zone and slots -1, -2 ... from its right edge.
# MOS (nmos, pmos): w is the total width in um as in the netlist, nf the finger count,
# strips the nets of the source and drain strips from the left, repeated to nf + 1 strips.
# Matched cells (nmos_iso, pmos_iso) draw each finger on its own diffusion: w is the width
# of one finger and strips gives two nets a finger, dummies included.
# Resistors (rppd, rsil): strips is {top bottom}. MIMs (cmim): strips is {top-plate
# bottom-plate}, the row is a MIM column and the slot its place in it.

set rows {n_logic p_logic p_mirror p_boost1 p_boost2 p_boost3 p_boost4 n_mirror n_replica
    r_long r_short}

set devices {
    {MI1N   nmos  0.5    0.13 1   n_logic  0   gs1     {vss s1b}}
    {MB1N   nmos  0.5    0.13 1   n_logic  1   s1b     {vss s1i}}
    {MI0N   nmos  0.5    0.13 1   n_logic  2   gs0     {vss s0b}}
    {MB0N   nmos  0.5    0.13 1   n_logic  3   s0b     {vss s0i}}
    {MEN1N  nmos  0.5    0.13 1   n_logic  4   en      {vss en_b}}
    {MEN2N  nmos  2      0.13 1   n_logic  5   en_b    {vss en_i}}
    {MDLYR  nmos  2      0.13 1   n_logic  6   en_b    {vss dly}}
    {MDL1N  nmos  0.5    0.13 1   n_logic  7   dly     {vss dly_b}}
    {MDL2N  nmos  0.5    0.13 1   n_logic  8   dly_b   {vss dly_i}}
    {MNR1N  nmos  0.5    0.13 1   n_logic  9   en_b    {vss bst0}}
    {MNR2N  nmos  0.5    0.13 1   n_logic  10  dly_i   {vss bst0}}
    {MBS1N  nmos  3      0.13 1   n_logic  11  bst0    {vss bst_b}}
    {MBS2N  nmos  8      0.13 2   n_logic  12  bst_b   {vss bst}}
    {MBS3N  nmos  1      0.5  1   n_logic  13  bst     {vss bdl_b}}
    {MBS4N  nmos  6      0.13 2   n_logic  14  bdl_b   {vss bstd}}
    {MBS5N  nmos  3      0.13 1   n_logic  15  bstd    {vss bstd_b}}
    {MGBN   nmos  2      0.13 1   n_logic  16  bst     {gn1b iref}}
    {MGBD   nmos  1      0.13 1   n_logic  17  bstd_b  {vss gn1b}}
    {MTBN   nmos  4      0.13 1   n_logic  18  bst     {vpbb vpb}}
    {MSN0   nmos  4      0.13 1   n_logic  19  en_i    {vss ns0}}
    {MSN1   nmos  2      0.13 1   n_logic  20  en_i    {vss ns1}}
    {MN1C   nmos  1      0.13 1   n_logic  21  en_i    {nc1 vpb}}
    {MS2    nmos  2      0.13 1   n_logic  22  en_i    {vss t2}}
    {MS4    nmos  2      0.13 1   n_logic  23  en_i    {vss t4}}
    {MPD1   nmos  2      0.13 1   n_logic  24  en_b    {vss vb1}}
    {MPD2   nmos  2      0.13 1   n_logic  25  en_b    {vss vb2}}
    {MPD3   nmos  2      0.13 1   n_logic  26  en_b    {vss vb3}}
    {MPD4   nmos  2      0.13 1   n_logic  27  en_b    {vss vb4}}
    {MPDn   nmos  2      0.13 1   n_logic  28  en_b    {vss vbn}}
    {MODF   nmos  1      0.13 1   n_logic  29  s0b     {vss od2}}
    {MODE   nmos  1      0.13 1   n_logic  30  s1b     {od2 od1}}
    {MODD   nmos  1      0.13 1   n_logic  31  en_i    {od1 od_n}}
    {MDDE   nmos  1      0.13 1   n_logic  32  s1i     {vss dd4}}
    {MDDF   nmos  1      0.13 1   n_logic  33  s0i     {vss dd4}}
    {MDDD   nmos  1      0.13 1   n_logic  34  en_i    {dd4 dd_n}}
    {MOCD   nmos  1      0.13 1   n_logic  35  s1b     {vss oc1}}
    {MOCC   nmos  1      0.13 1   n_logic  36  en_i    {oc1 oc_n}}
    {MDCD   nmos  1      0.13 1   n_logic  37  s1i     {vss dc1}}
    {MDCC   nmos  1      0.13 1   n_logic  38  en_i    {dc1 dc_n}}
    {MLOD   nmos  1      0.13 1   n_logic  39  s0i     {vss lo1}}
    {MLOC   nmos  1      0.13 1   n_logic  40  s1i     {lo1 lo_n}}
    {MOBD   nmos  1      0.13 1   n_logic  41  lo_n    {vss ob1}}
    {MOBC   nmos  1      0.13 1   n_logic  42  en_i    {ob1 ob_n}}
    {MDBF   nmos  1      0.13 1   n_logic  43  s0i     {vss db4}}
    {MDBE   nmos  1      0.13 1   n_logic  44  s1i     {db4 db3}}
    {MDBD   nmos  1      0.13 1   n_logic  45  en_i    {db3 db_n}}
    {ME1N   nmos  0.5    0.13 1   n_logic  46  e1r     {vss e1b}}
    {MF1N   nmos  0.5    0.13 1   n_logic  47  e1b     {vss e1d}}
    {MK1B   nmos  2      0.13 1   n_logic  48  e1b     {vss k1a}}
    {MK1A   nmos  2      0.13 1   n_logic  49  s1i     {k1a dly}}
    {MK1D   nmos  2      0.13 1   n_logic  50  e1d     {vss k1c}}
    {MK1C   nmos  2      0.13 1   n_logic  51  s1b     {k1c dly}}
    {ME0N   nmos  0.5    0.13 1   n_logic  52  e0r     {vss e0b}}
    {MF0N   nmos  0.5    0.13 1   n_logic  53  e0b     {vss e0d}}
    {MK0B   nmos  2      0.13 1   n_logic  54  e0b     {vss k0a}}
    {MK0A   nmos  2      0.13 1   n_logic  55  s0i     {k0a dly}}
    {MK0D   nmos  2      0.13 1   n_logic  56  e0d     {vss k0c}}
    {MK0C   nmos  2      0.13 1   n_logic  57  s0b     {k0c dly}}

    {MI1P   pmos  1      0.13 1   p_logic  0   gs1     {vdd s1b}}
    {MB1P   pmos  1      0.13 1   p_logic  1   s1b     {vdd s1i}}
    {MI0P   pmos  1      0.13 1   p_logic  2   gs0     {vdd s0b}}
    {MB0P   pmos  1      0.13 1   p_logic  3   s0b     {vdd s0i}}
    {MEN1P  pmos  1      0.13 1   p_logic  4   en      {vdd en_b}}
    {MEN2P  pmos  4      0.2  1   p_logic  5   en_b    {vdd en_i}}
    {MDL1P  pmos  1.5    0.13 1   p_logic  6   dly     {vdd dly_b}}
    {MDL2P  pmos  1      0.13 1   p_logic  7   dly_b   {vdd dly_i}}
    {MNR1P  pmos  2      0.13 1   p_logic  8   en_b    {vdd nor_m}}
    {MNR2P  pmos  2      0.13 1   p_logic  9   dly_i   {nor_m bst0}}
    {MBS1P  pmos  6      0.13 2   p_logic  10  bst0    {vdd bst_b}}
    {MBS2P  pmos  16     0.2  4   p_logic  11  bst_b   {vdd bst}}
    {MBS3P  pmos  2      0.5  1   p_logic  12  bst     {vdd bdl_b}}
    {MBS4P  pmos  12     0.2  3   p_logic  13  bdl_b   {vdd bstd}}
    {MBS5P  pmos  12     0.13 3   p_logic  14  bstd    {vdd bstd_b}}
    {MGBP   pmos  4      0.13 1   p_logic  15  bst_b   {gn1b iref}}
    {MPUP   pmos  1      0.13 1   p_logic  16  en_i    {vdd vpb}}
    {MPUB   pmos  2      0.13 1   p_logic  17  bstd    {vdd vpbb}}
    {MTBP   pmos  8      0.13 2   p_logic  18  bst_b   {vpbb vpb}}
    {MD1    pmos  4      0.13 2   p_logic  19  en_b    {p1 r1}}
    {MD2    pmos  4      0.13 2   p_logic  20  en_b    {p2 r2}}
    {MD3    pmos  2      0.13 1   p_logic  21  en_b    {p3 vb3}}
    {MD4    pmos  4      0.13 2   p_logic  22  en_b    {p4 vb4}}
    {MDn    pmos  2      0.13 1   p_logic  23  en_b    {pn rn}}
    {MODA   pmos  1      0.13 1   p_logic  24  en_i    {vdd od_n}}
    {MODB   pmos  1      0.13 1   p_logic  25  s1b     {vdd od_n}}
    {MODC   pmos  1      0.13 1   p_logic  26  s0b     {vdd od_n}}
    {MDDA   pmos  1      0.13 1   p_logic  27  en_i    {vdd dd_n}}
    {MDDB   pmos  2      0.13 1   p_logic  28  s1i     {vdd dd3}}
    {MDDC   pmos  2      0.13 1   p_logic  29  s0i     {dd3 dd_n}}
    {MOCA   pmos  1      0.13 1   p_logic  30  en_i    {vdd oc_n}}
    {MOCB   pmos  1      0.13 1   p_logic  31  s1b     {vdd oc_n}}
    {MDCA   pmos  1      0.13 1   p_logic  32  en_i    {vdd dc_n}}
    {MDCB   pmos  1      0.13 1   p_logic  33  s1i     {vdd dc_n}}
    {MLOA   pmos  1      0.13 1   p_logic  34  s1i     {vdd lo_n}}
    {MLOB   pmos  1      0.13 1   p_logic  35  s0i     {vdd lo_n}}
    {MOBA   pmos  1      0.13 1   p_logic  36  en_i    {vdd ob_n}}
    {MOBB   pmos  1      0.13 1   p_logic  37  lo_n    {vdd ob_n}}
    {MDBA   pmos  1      0.13 1   p_logic  38  en_i    {vdd db_n}}
    {MDBB   pmos  1      0.13 1   p_logic  39  s1i     {vdd db_n}}
    {MDBC   pmos  1      0.13 1   p_logic  40  s0i     {vdd db_n}}
    {ME1P   pmos  1      0.13 1   p_logic  41  e1r     {vdd e1b}}
    {MF1P   pmos  1      0.13 1   p_logic  42  e1b     {vdd e1d}}
    {ME0P   pmos  1      0.13 1   p_logic  43  e0r     {vdd e0b}}
    {MF0P   pmos  1      0.13 1   p_logic  44  e0b     {vdd e0d}}

    {XMP    pmos_iso 2   0.3  -   p_mirror 0   vpb     {[interdigitate vpb {5 vdd vpb} {24 vdd p1} {13 vdd p3}]}}
    {MP2    pmos  16     0.3  8   p_mirror 1   vpb     {vdd p2}}
    {MP4    pmos  32     0.3  16  p_mirror 2   vpb     {vdd p4}}
    {MPn    pmos  28     0.3  14  p_mirror 3   vpb     {vdd pn}}
    {MT1P   pmos  40     0.13 4   p_mirror 4   bst_b   {vb1 rb1}}
    {MT2P   pmos  16     0.13 2   p_mirror 5   bst_b   {vb2 rb2}}
    {MT3P   pmos  16     0.13 2   p_mirror 6   bst_b   {vb3 rb3}}
    {MT4P   pmos  16     0.13 2   p_mirror 7   bst_b   {vb4 rb4}}
    {MTnP   pmos  16     0.13 2   p_mirror 8   bst_b   {vbn rbn}}

    {MP1B   pmos  336    0.3  42  p_boost1 0   vpbb    {vdd pb1}}
    {MCL    pmos  5      0.13 1   p_boost1 1   vb3     {r2 vss}}
    {MCLB   pmos  35     0.13 5   p_boost1 2   rb3     {rb2 vss}}
    {MP0B   pmos  310    0.3  40  p_boost2 0   vpbb    {vdd vpbb}}
    {MD1B   pmos  28     0.13 4   p_boost2 1   bstd_b  {pb1 rb1}}
    {MP4B   pmos  224    0.3  28  p_boost3 0   vpbb    {vdd pb4}}
    {MP2B   pmos  112    0.3  14  p_boost3 1   vpbb    {vdd pb2}}
    {MP3B   pmos  182    0.3  23  p_boost4 0   vpbb    {vdd pb3}}
    {MPnB   pmos  196    0.3  25  p_boost4 1   vpbb    {vdd pbn}}
    {MD2B   pmos  28     0.13 4   p_boost4 2   bstd_b  {pb2 rb2}}
    {MD3B   pmos  14     0.13 2   p_boost4 3   bstd_b  {pb3 rb3}}
    {MD4B   pmos  28     0.13 4   p_boost3 2   bstd_b  {pb4 rb4}}
    {MDnB   pmos  14     0.13 2   p_boost4 4   bstd_b  {pbn rbn}}

    {XMN    nmos_iso 2   0.3  -   n_mirror 0   iref    {[interdigitate iref {2 nd0 iref} {1 nd1 nc1}]}}
    {MN1BC  nmos  31     0.13 4   n_mirror 1   bstd    {nc1B vpbb}}
    {MN1B   nmos  62     0.3  31  n_mirror 2   gn1b    {nd1B nc1B}}
    {MSN1B  nmos  62     0.13 4   n_mirror 3   en_i    {vss ns1B}}
    {MT1N   nmos  20     0.13 2   n_mirror 4   bst     {vb1 rb1}}
    {MT2N   nmos  8      0.13 2   n_mirror 5   bst     {vb2 rb2}}
    {MT3N   nmos  8      0.13 2   n_mirror 6   bst     {vb3 rb3}}
    {MT4N   nmos  8      0.13 2   n_mirror 7   bst     {vb4 rb4}}
    {MTnN   nmos  8      0.13 2   n_mirror 8   bst     {vbn rbn}}

    {MC1    nmos  3.3    0.13 2   n_replica 0  r2      {d1 r1}}
    {MR1    nmos  4.614  0.13 2   n_replica 1  r1      {s1 d1}}
    {MC1B   nmos  23.1   0.13 14  n_replica 2  r2      {db1 rb1}}
    {MR1B   nmos  32.3   0.13 14  n_replica 3  vb1     {sb1 db1}}
    {MR2    nmos  1.155  0.13 1   n_replica 4  r2      {s2 r2}}
    {MR2B   nmos  8.085  0.13 7   n_replica 5  rb2     {sb2 rb2}}
    {MS2B   nmos  14     0.13 2   n_replica 6  bstd    {vss tb2}}
    {MR3    nmos  2.374  0.4  1   n_replica 7  vb3     {s3 vb3}}
    {MR3B   nmos  16.62  0.4  7   n_replica 8  vb3     {sb3 rb3}}
    {MR4    nmos  1.376  0.13 1   n_replica 9  vb4     {s4 vb4}}
    {MR4B   nmos  9.632  0.13 7   n_replica 10 rb4     {sb4 rb4}}
    {MS4B   nmos  14     0.13 2   n_replica 11 bstd    {vss tb4}}
    {MRn    nmos  0.663  0.4  1   n_replica 12 rn      {vss rn}}
    {MRnB   nmos  4.641  0.4  7   n_replica 13 vbn     {vss rbn}}

    {RS2    rppd  1      67.215  - r_long 0  -       {s2 t2}}
    {RS2B   rppd  7      67.215  - r_long 1  -       {sb2 tb2}}
    {RF2    rppd  1      38.3269 - r_long 2  -       {r2 vb2}}
    {RDLY   rppd  0.5    38.5    - r_long 3  -       {en_i dly}}
    {RN0    rppd  2      21.6923 - r_long 4  -       {nd0 ns0}}
    {RN1    rppd  1      21.6923 - r_long 5  -       {nd1 ns1}}
    {RN1B   rppd  31     21.6923 - r_long 6  -       {nd1B ns1B}}
    {RFn    rppd  1      19.0962 - r_long 7  -       {rn vbn}}
    {RS4    rppd  1      17.2452 - r_long 8  -       {s4 t4}}
    {RS4B   rppd  7      17.2452 - r_long 9  -       {sb4 tb4}}
    {RE1    rppd  0.5    40      - r_long 10 -       {s1i e1r}}
    {RE0    rppd  0.5    40      - r_long 11 -       {s0i e0r}}
    {RS1    rppd  4      0.884615 - r_short 0 -      {s1 vss}}
    {RS1B   rppd  28     0.884615 - r_short 1 -      {sb1 vss}}
    {RF1    rppd  1      3.71154 - r_short 2 -       {r1 vb1}}
    {RS3    rppd  4      1.74704 - r_short 3 -       {s3 vss}}
    {RS3B   rppd  28     1.74704 - r_short 4 -       {sb3 vss}}

    {CDLY   cmim  25.8   25.8    - mim_right 0 -     {dly vss}}
    {CDn    cmim  36.5   36.5    - mim_right 1 -     {vbn vss}}
    {CE1    cmim  10     10      - mim_right 2 -     {e1r vss}}
    {CE0    cmim  10     10      - mim_right 3 -     {e0r vss}}
}

# RF region: devices placed one by one in the floorplan further down. Columns as above,
# with the slot unused. MOS gates in row rf are contacted at both ends of the fingers,
# those of the gate-line drivers (row driver) below the channel only.

set rf_devices {
    {M1     nmos  60     0.13 20  rf - gate    {in x}}
    {M2A    nmos  4.3    0.13 2   rf - g2a     {y outd}}
    {M2B    nmos  5.0    0.13 2   rf - g2b     {y outd}}
    {M2C    nmos  9.92   0.13 4   rf - g2c     {y outd}}
    {M2D    nmos  22.8   0.13 8   rf - g2d     {y outd}}
    {M2DD   nmos  22.8   0.13 8   rf - g2dd    {y vdd}}
    {M2CD   nmos  9.92   0.13 4   rf - g2cd    {y vdd}}
    {M2BD   nmos  5.0    0.13 2   rf - g2bd    {y vdd}}
    {M3     nmos  3.2    0.4  1   rf - g3      {in d3}}
    {M4     nmos  60     0.13 24  rf - g4r     {vdd out}}
    {M5     nmos  30     0.4  12  rf - vbn     {vss out}}
    {RG     rppd  20     0.5  -   rf - -       {gate g1}}
    {RG2A   rppd  0.5    1.2  -   rf - -       {g2a vb2}}
    {RG2B   rppd  0.5    1.1  -   rf - -       {g2b ob}}
    {RG2C   rppd  1      1.1  -   rf - -       {g2c oc}}
    {RG2D   rppd  2      1.1  -   rf - -       {g2d od}}
    {RG2DD  rppd  2      1.1  -   rf - -       {g2dd dd}}
    {RG2CD  rppd  1      1.1  -   rf - -       {g2cd dc}}
    {RG2BD  rppd  0.5    1.1  -   rf - -       {g2bd db}}
    {RG4    rppd  9      1    -   rf - -       {g4r g4}}
    {RB3    rppd  0.5    62   -   rf - -       {g3 vb3}}
    {RB4    rppd  0.5    20.64 -  rf - -       {g4 vb4}}
    {RD2    rppd  3      3.54 -   rf - -       {pk outd}}
    {RD3    rppd  1      30.68 -  rf - -       {vdd d3}}
    {CC3    cmim  10     10   -   rf - -       {outd g3}}
    {CC4    cmim  17.6   17.6 -   rf - -       {outd g4}}
    {CD3    cmim  2.8    2.8  -   rf - -       {d3 vss}}
    {CD1    cmim  64.3   64.3 -   rf - -       {vb1 vss}}
    {CD2    cmim  31.6   31.6 -   rf - -       {vb2 vss}}
    {CD3B   cmim  25.8   25.8 -   rf - -       {vb3 vss}}
    {CD4B   cmim  25.8   25.8 -   rf - -       {vb4 vss}}
    {COB    cmim  6      6    -   rf - -       {ob vss}}
    {COC    cmim  8.5    8.5  -   rf - -       {oc vss}}
    {COD    cmim  12.5   12.5 -   rf - -       {od vss}}
    {CDD    cmim  12.5   12.5 -   rf - -       {dd vss}}
    {CDC    cmim  8.5    8.5  -   rf - -       {dc vss}}
    {CDB    cmim  6      6    -   rf - -       {db vss}}

    {MOBN   nmos  0.5    0.13 1   driver - ob_n {vss ob}}
    {MOBP   pmos  1      0.13 1   driver - ob_n {ob vb2}}
    {MOCN   nmos  0.5    0.13 1   driver - oc_n {vss oc}}
    {MOCP   pmos  2      0.13 1   driver - oc_n {oc vb2}}
    {MODN   nmos  0.5    0.13 1   driver - od_n {vss od}}
    {MODP   pmos  4      0.13 1   driver - od_n {od vb2}}
    {MDDN   nmos  0.5    0.13 1   driver - dd_n {vss dd}}
    {MDDP   pmos  4      0.13 1   driver - dd_n {dd vb2}}
    {MDCN   nmos  0.5    0.13 1   driver - dc_n {vss dc}}
    {MDCP   pmos  2      0.13 1   driver - dc_n {dc vb2}}
    {MDBN   nmos  0.5    0.13 1   driver - db_n {vss db}}
    {MDBP   pmos  1      0.13 1   driver - db_n {db vb2}}
}

# Pins of the bias region, at the bottom edge. vdd and vss come down TopMetal2 spines,
# and the RF pins (in, g1, vb1 left, x, y, pk top, out right) are drawn with the RF region.
set bias_pins {en iref gs1 gs0}

# Bias lines that leave the bias region at its top edge for the RF region
set bias_exits {vb1 vb2 vb3 vb4 vbn ob_n oc_n od_n db_n dc_n dd_n}

# Layout rules in grid units of 5 nm
set G 200
set track_pitch 112
set track_width 60
set column_pitch 120
set device_gap 120
set resistor_gap 240
set tap_height 60
set tap_gap 80
set gate_drop 80
set channel_margin 120
set mim_gap 600
set lane_pitch 800
set lane_width 300
set body_clearance 200

# Wide wiring in the bias region. The supply and vb1 and vb2, whose decoupling closes the
# gate loops of M1 and M2, get tracks and columns of 1.5 um, because a 0.3 um track of
# metal3 is 0.34 ohm a micron. vdd and vss run up the row zone in TopMetal1 (metal6),
# 4 um wide, at both ends of the rows, with a stack of vias onto each of their tracks.
set wide_nets {vss vdd vb1 vb2}
set wide_width 300
set wide_space 60
set power_width 800
set power_x [dict create vss {700 -700} vdd {1900 -1900}]
set power_margin 2600

proc net_width {net} {
    return [expr {$net in $::wide_nets ? $::wide_width : $::track_width}]
}

# Half height of a via onto a track of the net: a column of cuts across a wide track
proc via_half_y {net} {
    return [expr {max(20, [net_width $net] / 2 - 50)}]
}

# Helpers

proc um {grid} { return [format %.3fum [expr {$grid / double($::G)}]] }

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# A via box centred on x y, half wide and half_y (default: half) high
proc via {layer x y {half 20} {half_y ""}} {
    if {$half_y eq ""} { set half_y $half }
    rect $layer [expr {$x - $half}] [expr {$y - $half_y}] [expr {$x + $half}] [expr {$y + $half_y}]
}

proc port_label {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make
}

# Strips of a matched cell: each device's fingers spread evenly over the cell, every
# other finger turned, and a dummy at each end with all its strips on the gate net.

proc interdigitate {dummy args} {
    set total 0
    foreach spec $args { incr total [lindex $spec 0] }
    set placed [lrepeat [llength $args] 0]
    set strips [list $dummy $dummy]
    for {set i 0} {$i < $total} {incr i} {
        set best -1
        set best_deficit -1e9
        for {set j 0} {$j < [llength $args]} {incr j} {
            lassign [lindex $args $j] count source drain
            if {[lindex $placed $j] >= $count} continue
            set deficit [expr {$count * ($i + 0.5) / $total - [lindex $placed $j]}]
            if {$deficit > $best_deficit + 1e-9} {
                set best $j
                set best_deficit $deficit
            }
        }
        lassign [lindex $args $best] count source drain
        if {[lindex $placed $best] % 2 == 0} {
            lappend strips $source $drain
        } else {
            lappend strips $drain $source
        }
        lset placed $best [expr {[lindex $placed $best] + 1}]
    }
    lappend strips $dummy $dummy
    return $strips
}

proc bbox_of {rects} {
    set x0 1e12; set y0 1e12; set x1 -1e12; set y1 -1e12
    foreach r $rects {
        lassign $r a b c d
        if {$a < $x0} { set x0 $a }
        if {$b < $y0} { set y0 $b }
        if {$c > $x1} { set x1 $c }
        if {$d > $y1} { set y1 $d }
    }
    return [list $x0 $y0 $x1 $y1]
}

# Rectangles of a generated cell by layer, in grid units of the cell
proc read_mag {file} {
    set handle [open $file]
    set scale 2
    set layer ""
    set layers [dict create]
    while {[gets $handle line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {2 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            if {$layer ne "checkpaint"} {
                dict lappend layers $layer [list [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
                    [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
            }
        }
    }
    close $handle
    return $layers
}

proc layer_rects {layers names} {
    set rects {}
    foreach name $names {
        if {[dict exists $layers $name]} { lappend rects {*}[dict get $layers $name] }
    }
    return $rects
}

proc all_rects {layers {skip {}}} {
    set rects {}
    dict for {name list} $layers {
        if {$name ni $skip} { lappend rects {*}$list }
    }
    return $rects
}

# Strips of a generated MOS are the metal2 columns over the channel, its gate pads the
# metal1 below it.
proc mos_geometry {layers} {
    lassign [bbox_of [layer_rects $layers {nmos pmos}]] gx0 gy0 gx1 gy1
    set pieces {}
    foreach r [layer_rects $layers {metal2 via1}] {
        if {[lindex $r 3] > $gy0} { lappend pieces $r }
    }
    set strips {}
    set current {}
    foreach r [lsort -integer -index 0 $pieces] {
        lassign $r x0 y0 x1 y1
        if {$current ne "" && $x0 <= [lindex $current 1]} {
            lset current 1 [expr {max([lindex $current 1], $x1)}]
            lset current 2 [expr {max([lindex $current 2], $y1)}]
        } else {
            if {$current ne ""} { lappend strips $current }
            set current [list $x0 $x1 $y1]
        }
    }
    if {$current ne ""} { lappend strips $current }
    set gate_m1 {}
    foreach r [layer_rects $layers {metal1 polycont via1}] {
        if {[lindex $r 3] <= $gy0} { lappend gate_m1 $r }
    }
    lassign [bbox_of [layer_rects $layers {ndiff pdiff}]] dx0 dy0 dx1 dy1
    set top {}
    set bottom {}
    foreach r [layer_rects $layers polycont] {
        if {[lindex $r 1] >= $dy1} { lappend top $r } elseif {[lindex $r 3] <= $dy0} { lappend bottom $r }
    }
    lassign [bbox_of [layer_rects $layers via1]] - vy0 - vy1
    return [dict create strips $strips gate_m1 [bbox_of $gate_m1] diff [list $dx0 $dy0 $dx1 $dy1] \
        strip_y [list $vy0 $vy1] gate_top [bbox_of $top] gate_bottom [bbox_of $bottom]]
}

proc res_geometry {layers} {
    lassign [bbox_of [layer_rects $layers {ppolyres npolyres xpolyres}]] bx0 by0 bx1 by1
    set top {}
    set bottom {}
    foreach r [layer_rects $layers {metal2 via1}] {
        if {[lindex $r 1] >= $by1} { lappend top $r } else { lappend bottom $r }
    }
    return [dict create top [bbox_of $top] bottom [bbox_of $bottom] body [list $bx0 $by0 $bx1 $by1]]
}

proc cap_geometry {layers} {
    return [dict create plate [bbox_of [layer_rects $layers metal5]] \
        contact [bbox_of [layer_rects $layers mimcapcontact]]]
}

# Generate every device once in a scratch cell and measure it

drc off
load scratch
set generators {nmos sg13_lv_nmos pmos sg13_lv_pmos nmos_iso sg13_lv_nmos pmos_iso sg13_lv_pmos
    rppd rppd rsil rsil cmim cap_cmim}

set scratch_x 0
set def_owner [dict create]
set device_list [open devices.tsv w]
foreach entry [concat $devices $rf_devices] {
    lassign $entry name kind w l nf row slot gate strips
    set strips [subst -nobackslashes -novariables $strips]
    set generator sg13g2::[dict get $generators $kind]
    box ${scratch_x}um 0um ${scratch_x}um 0um
    incr scratch_x 400
    switch $kind {
        nmos - pmos {
            # A finger of odd 5 nm steps lands off grid at both edges and grows by 5 nm,
            # which is over 1 % at 0.66 um, so fingers are rounded to 10 nm.
            set finger [expr {round(100.0 * $w / $nf) / 100.0}]
            set params [list w $finger l $l nf $nf m 1 guard 0 topc [expr {$row eq "rf"}] botc 1 viagate 0]
            set strips [lrange [lrepeat [expr {$nf + 1}] {*}$strips] 0 $nf]
        }
        nmos_iso - pmos_iso {
            set nf [expr {[llength $strips] / 2}]
            set params [list w $w l $l nf $nf m 1 guard 0 topc 0 botc 1 viagate 0 doverlap 0]
        }
        rppd - rsil { set params [list w $w l $l m 1 bar 0 guard 0] }
        cmim {
            # The generator stops at 30 um a side. Wider plates pass the kit's KLayout deck,
            # though Magic's full style asks for slots in their TopMetal1 (Slt.c).
            set params [list w $w l $l wmax 100 lmax 100]
        }
    }
    # The generator names its cells by a hash of the parameter values, which collides
    # (w 3 nf 1 and w 4 nf 5 gave one name, and the second device was drawn into the
    # first cell). The device name as an extra value keeps the hashes apart.
    magic::gencell $generator $name {*}$params tag $name
    puts $device_list [join [list $name $kind $generator $params $gate $strips] \t]
    set def [instance list celldef $name]
    if {[dict exists $def_owner $def]} { error "$name: cell $def already holds [dict get $def_owner $def]" }
    dict set def_owner $def $name
    writeall force $def
    set layers [read_mag $def.mag]
    set info [dict create name $name kind $kind row $row slot $slot gate $gate nets $strips def $def]
    dict set info bbox [bbox_of [all_rects $layers]]
    dict set info core [bbox_of [all_rects $layers {nwell pwell}]]
    switch $kind {
        nmos - pmos - nmos_iso - pmos_iso {
            set info [dict merge $info [mos_geometry $layers]]
            if {[llength [dict get $info strips]] != [llength $strips]} {
                error "$name: [llength [dict get $info strips]] strips drawn, [llength $strips] nets given"
            }
        }
        rppd - rsil { set info [dict merge $info [res_geometry $layers]] }
        cmim { set info [dict merge $info [cap_geometry $layers]] }
    }
    if {$row in {rf driver}} { dict set rf_geometry $name $info } else { dict set geometry $name $info }
}

close $device_list

# Row placement, each row from its slots

proc row_kind {row} {
    set kinds {}
    foreach {name info} $::geometry {
        if {[dict get $info row] eq $row} { lappend kinds [dict get $info kind] }
    }
    if {[lsearch -regexp $kinds {^(rppd|rsil)$}] >= 0} { return res }
    if {[lsearch -regexp $kinds {^pmos}] >= 0} { return pmos }
    return nmos
}

set row_left $power_margin
set row_devices [dict create]
set zone_right 0
foreach row $rows {
    set members {}
    foreach {name info} $geometry {
        if {[dict get $info row] eq $row} { lappend members [list $name [dict get $info slot]] }
    }
    set left {}
    set right {}
    foreach member [lsort -integer -index 1 $members] {
        if {[lindex $member 1] >= 0} { lappend left [lindex $member 0] } else { lappend right [lindex $member 0] }
    }
    dict set row_devices $row [list $left $right]
    set gap [expr {[row_kind $row] eq "res" ? $resistor_gap : $device_gap}]
    set width 0
    foreach name [concat $left $right] {
        lassign [dict get $geometry $name core] x0 y0 x1 y1
        incr width [expr {$x1 - $x0 + $gap}]
    }
    if {$row_left + $width > $zone_right} { set zone_right [expr {$row_left + $width}] }
}
set zone_right [expr {$zone_right + $power_margin}]

foreach row $rows {
    lassign [dict get $row_devices $row] left right
    set gap [expr {[row_kind $row] eq "res" ? $resistor_gap : $device_gap}]
    set x $row_left
    foreach name $left {
        lassign [dict get $geometry $name core] x0 y0 x1 y1
        dict set geometry $name x [expr {$x - $x0}]
        set x [expr {$x + $x1 - $x0 + $gap}]
    }
    set x [expr {$zone_right - $power_margin}]
    foreach name $right {
        lassign [dict get $geometry $name core] x0 y0 x1 y1
        set x [expr {$x - ($x1 - $x0)}]
        dict set geometry $name x [expr {$x - $x0}]
        set x [expr {$x - $gap}]
    }
}

# Row heights: MOS rows align their gate pads, resistor rows their bottom edges.
# Each MOS row has a tap row below it and one above.

foreach row $rows {
    lassign [dict get $row_devices $row] left right
    set names [concat $left $right]
    set kind [row_kind $row]
    set below 0
    set above 0
    set extent_x0 1e12
    set extent_x1 -1e12
    foreach name $names {
        set info [dict get $geometry $name]
        lassign [dict get $info core] x0 y0 x1 y1
        set gx [dict get $info x]
        if {$gx + $x0 < $extent_x0} { set extent_x0 [expr {$gx + $x0}] }
        if {$gx + $x1 > $extent_x1} { set extent_x1 [expr {$gx + $x1}] }
        if {$kind eq "res"} {
            set ref $y0
        } else {
            set ref [lindex [dict get $info gate_m1] 1]
        }
        dict set geometry $name ref $ref
        if {$ref - $y0 > $below} { set below [expr {$ref - $y0}] }
        if {$y1 - $ref > $above} { set above [expr {$y1 - $ref}] }
    }
    if {$kind eq "res"} {
        set height [expr {$below + $above}]
        dict set row_info $row [dict create kind $kind ref_offset $below height $height \
            x0 $extent_x0 x1 $extent_x1]
    } else {
        if {$below < $gate_drop} { set below $gate_drop }
        set tap [expr {$tap_height + $tap_gap}]
        dict set row_info $row [dict create kind $kind ref_offset [expr {$tap + $below}] \
            height [expr {2 * $tap + $below + $above}] x0 $extent_x0 x1 $extent_x1]
    }
}

# Nets of each half channel. Channel c lies below row c. Up pins (strips, top terminals,
# top taps) use the lower half of the channel above their row and down pins (gates,
# bottom terminals, bottom taps) the upper half of the channel below it, so a metal2 stub
# never crosses another one.

proc tap_net {kind} { return [expr {$kind eq "pmos" ? "vdd" : "vss"}] }

set row_count [llength $rows]
for {set c 0} {$c <= $row_count} {incr c} {
    dict set half_nets $c,lo {}
    dict set half_nets $c,hi {}
}
set r 0
foreach row $rows {
    set kind [dict get $row_info $row kind]
    lassign [dict get $row_devices $row] left right
    set up {}
    set down {}
    foreach name [concat $left $right] {
        set info [dict get $geometry $name]
        if {[dict get $info kind] in {rppd rsil}} {
            lappend up [lindex [dict get $info nets] 0]
            lappend down [lindex [dict get $info nets] 1]
        } else {
            lappend up {*}[dict get $info nets]
            lappend down [dict get $info gate]
        }
    }
    if {$kind ne "res"} {
        lappend up [tap_net $kind]
        lappend down [tap_net $kind]
    }
    dict set half_nets [expr {$r + 1}],lo [lsort -unique $up]
    dict set half_nets $r,hi [lsort -unique $down]
    incr r
}

# Channel tracks and row heights

set y 0
for {set c 0} {$c <= $row_count} {incr c} {
    # cursor: lower edge of the next track
    set cursor [expr {$y + $channel_margin - $track_width / 2}]
    set previous ""
    set last_edge ""
    foreach half {lo hi} {
        foreach net [dict get $half_nets $c,$half] {
            set w [net_width $net]
            if {$previous ne ""} {
                set space [expr {max($w, $previous) > $track_width ? $wide_space : $track_pitch - $track_width}]
                set cursor [expr {$cursor + $space}]
            }
            dict set track $c,$half $net [expr {$cursor + $w / 2}]
            set cursor [expr {$cursor + $w}]
            set last_edge $cursor
            set previous $w
        }
    }
    set top [expr {$y + 2 * $channel_margin}]
    if {$last_edge ne ""} { set top [expr {max($top, $last_edge - $track_width / 2 + $channel_margin)}] }
    dict set channel_span $c [list $y $top]
    if {$c < $row_count} {
        set row [lindex $rows $c]
        dict set row_info $row y0 $top
        set y [expr {$top + [dict get $row_info $row height]}]
        dict set row_info $row y1 $y
    } else {
        set stack_top $top
    }
}

# Device origins

foreach row $rows {
    lassign [dict get $row_devices $row] left right
    set base [expr {[dict get $row_info $row y0] + [dict get $row_info $row ref_offset]}]
    foreach name [concat $left $right] {
        dict set geometry $name y [expr {$base - [dict get $geometry $name ref]}]
    }
}

# MIM columns: the left one hangs from the top of the rows, the right one stands on the
# bottom. Each MIM has its own pair of metal4 lanes between the column and the rows.

set mims {left {} right {}}
foreach {name info} $geometry {
    if {[dict get $info kind] eq "cmim"} {
        set side [string range [dict get $info row] 4 end]
        dict lappend mims $side [list $name [dict get $info slot]]
    }
}
foreach side {left right} {
    set list {}
    foreach item [lsort -integer -index 1 [dict get $mims $side]] { lappend list [lindex $item 0] }
    dict set mims $side $list
}
set lane_zone_left [expr {200 + [llength [dict get $mims left]] * $lane_pitch + 200}]
set lane_zone_right [expr {200 + [llength [dict get $mims right]] * $lane_pitch + 200}]
set mim_edge_left [expr {-$lane_zone_left - 200}]
set mim_edge_right [expr {$zone_right + $lane_zone_right + 200}]

set cell_x0 $mim_edge_left
set cell_x1 $mim_edge_right
set cell_y0 0
set cell_y1 $stack_top

set y $stack_top
set k 0
foreach name [dict get $mims left] {
    lassign [dict get $geometry $name plate] px0 py0 px1 py1
    dict set geometry $name x [expr {$mim_edge_left - $px1}]
    dict set geometry $name y [expr {$y - $py1}]
    dict set geometry $name lanes [list [expr {$mim_edge_left + 300 + $k * $lane_pitch}] \
        [expr {$mim_edge_left + 700 + $k * $lane_pitch}]]
    dict set geometry $name facing 1
    if {$mim_edge_left - ($px1 - $px0) < $cell_x0} { set cell_x0 [expr {$mim_edge_left - ($px1 - $px0)}] }
    set y [expr {$y - ($py1 - $py0) - $mim_gap}]
    if {$y < $cell_y0} { set cell_y0 $y }
    incr k
}
set y 0
set k 0
foreach name [dict get $mims right] {
    lassign [dict get $geometry $name plate] px0 py0 px1 py1
    dict set geometry $name x [expr {$mim_edge_right - $px0}]
    dict set geometry $name y [expr {$y - $py0}]
    dict set geometry $name lanes [list [expr {$mim_edge_right - 300 - $k * $lane_pitch}] \
        [expr {$mim_edge_right - 700 - $k * $lane_pitch}]]
    dict set geometry $name facing -1
    if {$mim_edge_right + ($px1 - $px0) > $cell_x1} { set cell_x1 [expr {$mim_edge_right + ($px1 - $px0)}] }
    set y [expr {$y + ($py1 - $py0) + $mim_gap}]
    if {$y > $cell_y1} { set cell_y1 $y }
    incr k
}
set cell_x0 [expr {$cell_x0 - 200}]
set cell_x1 [expr {$cell_x1 + 200}]

# Stubs: every strip, gate, terminal and tap reaches its track with metal2

proc add_stub {half net x half_width y_from} {
    global stubs
    dict lappend stubs "$half $net" [list $x $half_width $y_from]
}

set stubs [dict create]
set r 0
foreach row $rows {
    set rinfo [dict get $row_info $row]
    set kind [dict get $rinfo kind]
    lassign [dict get $row_devices $row] left right
    set up [expr {$r + 1}],lo
    set down $r,hi
    foreach name [concat $left $right] {
        set info [dict get $geometry $name]
        set ox [dict get $info x]
        set oy [dict get $info y]
        if {[dict get $info kind] in {rppd rsil}} {
            lassign [dict get $info nets] top_net bottom_net
            lassign [dict get $info top] x0 y0 x1 y1
            add_stub $up $top_net [expr {$ox + ($x0 + $x1) / 2}] 30 [expr {$oy + $y0}]
            lassign [dict get $info bottom] x0 y0 x1 y1
            add_stub $down $bottom_net [expr {$ox + ($x0 + $x1) / 2}] 30 [expr {$oy + $y1}]
        } else {
            foreach strip [dict get $info strips] net [dict get $info nets] {
                lassign $strip x0 x1 ytop
                add_stub $up $net [expr {$ox + ($x0 + $x1) / 2}] [expr {($x1 - $x0) / 2}] [expr {$oy + $ytop - 20}]
            }
            lassign [dict get $info gate_m1] x0 y0 x1 y1
            add_stub $down [dict get $info gate] [expr {$ox + ($x0 + $x1) / 2}] 20 [expr {$oy + $y0 - $gate_drop + 60}]
        }
    }
    if {$kind ne "res"} {
        set net [tap_net $kind]
        foreach x [list [expr {[dict get $rinfo x0] - 120}] [expr {[dict get $rinfo x1] + 120}]] {
            add_stub $up $net $x 20 [expr {[dict get $rinfo y1] - $tap_height / 2 - 30}]
            add_stub $down $net $x 20 [expr {[dict get $rinfo y0] + $tap_height / 2 + 30}]
        }
    }
    incr r
}

proc track_y {half net} { return [dict get $::track $half $net] }

proc halves_of {net} {
    set list {}
    dict for {half nets} $::half_nets {
        if {$net in $nets} { lappend list $half }
    }
    return $list
}

# MIM terminals and edge pins join the nearest half channel that already holds their net

set attachments [dict create]
foreach side {left right} {
    foreach name [dict get $mims $side] {
        set info [dict get $geometry $name]
        lassign [dict get $info plate] px0 py0 px1 py1
        set tab_y [expr {[dict get $info y] + ($py0 + $py1) / 2}]
        dict set geometry $name tab_y $tab_y
        set chosen {}
        foreach net [dict get $info nets] lane [lreverse [dict get $info lanes]] {
            set best {}
            foreach half [halves_of $net] {
                set distance [expr {abs([track_y $half $net] - $tab_y)}]
                if {$best eq "" || $distance < [lindex $best 1]} { set best [list $half $distance] }
            }
            if {$best eq ""} { error "$name: net $net has no other terminal" }
            dict lappend attachments "[lindex $best 0] $net" $lane
            lappend chosen [lindex $best 0]
        }
        dict set geometry $name halves $chosen
    }
}


# Columns: metal4 joins the tracks of a net in different half channels and carries the
# top and bottom pins to the edge. vss and vdd get a column at each end of the row zone.

# Columns keep clear of resistor bodies. Extraction gives a body no net of its own, and
# a body coupled to other nets stopped the wake transient at its first step.

set keepouts {}
foreach {name info} $geometry {
    if {[dict get $info kind] ni {rppd rsil}} continue
    lassign [dict get $info body] x0 y0 x1 y1
    set ox [dict get $info x]
    set oy [dict get $info y]
    lappend keepouts [list [expr {$ox + $x0 - $body_clearance}] [expr {$oy + $y0}] \
        [expr {$ox + $x1 + $body_clearance}] [expr {$oy + $y1}]]
}

set columns {}
proc column_free {x y0 y1 w} {
    foreach column $::columns {
        lassign $column net cx cy0 cy1 cw
        set pitch [expr {max($::column_pitch, ($w + $cw) / 2 + $::wide_space)}]
        if {abs($cx - $x) < $pitch && $cy0 < $y1 + 100 && $y0 < $cy1 + 100} { return 0 }
    }
    foreach keepout $::keepouts {
        lassign $keepout kx0 ky0 kx1 ky1
        if {$x + $w / 2 > $kx0 && $x - $w / 2 < $kx1 && $ky0 < $y1 && $y0 < $ky1} { return 0 }
    }
    return 1
}

set column_nets {}
foreach net [lsort -unique [concat {*}[dict values $half_nets]]] {
    set halves [halves_of $net]
    set edge ""
    if {$net in $bias_pins || [dict exists $power_x $net]} { set edge bottom }
    if {$net in $bias_exits} { set edge top }
    if {[llength $halves] < 2 && $edge eq ""} continue
    set ys {}
    foreach half $halves { lappend ys [track_y $half $net] }
    set reach [expr {[net_width $net] > $track_width ? [net_width $net] / 2 + 100 : 30}]
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - $reach}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + $reach}]
    if {$edge eq "top"} { set y1 $cell_y1 }
    if {$edge eq "bottom"} { set y0 $cell_y0 }
    lappend column_nets [list $net $y0 $y1]
}

foreach item $column_nets {
    lassign $item net y0 y1
    if {[dict exists $power_x $net]} {
        foreach offset [dict get $power_x $net] {
            set x [expr {$offset > 0 ? $offset : $zone_right + $offset}]
            lappend columns [list $net $x $y0 $y1 $power_width]
        }
    }
}
foreach item $column_nets {
    lassign $item net y0 y1
    if {[dict exists $power_x $net]} continue
    set xs {}
    dict for {key stub_list} $stubs {
        if {[lindex $key 1] eq $net} { foreach stub $stub_list { lappend xs [lindex $stub 0] } }
    }
    set xs [lsort -integer $xs]
    set want [lindex $xs [expr {[llength $xs] / 2}]]
    set found ""
    for {set step 0} {$step < 4000} {incr step} {
        foreach sign {1 -1} {
            set x [expr {(($want + $sign * $step * $column_pitch / 2) / 20) * 20}]
            if {$x < $power_margin || $x > $zone_right - $power_margin} continue
            if {[column_free $x $y0 $y1 [net_width $net]]} { set found $x; break }
        }
        if {$found ne ""} break
    }
    if {$found eq ""} { error "no column left for $net" }
    lappend columns [list $net $found $y0 $y1 [net_width $net]]
}

# Drawing

load lna_core
box 0um 0um 0um 0um

foreach {name info} $geometry {
    box [um [dict get $info x]] [um [dict get $info y]] [um [dict get $info x]] [um [dict get $info y]]
    getcell [dict get $info def] child 0 0
    identify $name
}

# Gate bars join the gate pads of a cell in metal1. The via to metal2 sits on a tab below
# the bar, because the generator's own gate via comes closer than 0.21 um to the drain and
# source metal2 of fingers under 1 um.

foreach {name info} $geometry {
    if {[dict get $info kind] ni {nmos pmos nmos_iso pmos_iso}} continue
    set ox [dict get $info x]
    set oy [dict get $info y]
    lassign [dict get $info gate_m1] x0 y0 x1 y1
    rect metal1 [expr {$ox + $x0}] [expr {$oy + $y0}] [expr {$ox + $x1}] [expr {$oy + $y1}]
    set xc [expr {$ox + ($x0 + $x1) / 2}]
    rect metal1 [expr {$xc - 26}] [expr {$oy + $y0 - $gate_drop}] [expr {$xc + 26}] [expr {$oy + $y0 + 10}]
    via via1 $xc [expr {$oy + $y0 - $gate_drop + 30}]
}

# Tap rows, and an n-well over each PMOS row

foreach row $rows {
    set rinfo [dict get $row_info $row]
    set kind [dict get $rinfo kind]
    if {$kind eq "res"} continue
    set x0 [dict get $rinfo x0]
    set x1 [dict get $rinfo x1]
    if {$kind eq "pmos"} {
        set diff nsubdiff
        set contact nsubdiffcont
        rect nwell [expr {$x0 - 200}] [expr {[dict get $rinfo y0] - 60}] \
            [expr {$x1 + 200}] [expr {[dict get $rinfo y1] + 60}]
    } else {
        set diff psubdiff
        set contact psubdiffcont
    }
    foreach ty [list [dict get $rinfo y0] [expr {[dict get $rinfo y1] - $tap_height}]] {
        rect $diff $x0 $ty $x1 [expr {$ty + $tap_height}]
        rect $contact [expr {$x0 + 14}] [expr {$ty + 14}] [expr {$x1 - 14}] [expr {$ty + $tap_height - 14}]
        rect metal1 [expr {$x0 - 200}] $ty [expr {$x1 + 200}] [expr {$ty + $tap_height}]
        foreach x [list [expr {$x0 - 120}] [expr {$x1 + 120}]] {
            via via1 $x [expr {$ty + $tap_height / 2}]
        }
    }
}

# Stubs and via2

# On a wide track the stub runs across it and its via2 is a column of cuts.
dict for {key stub_list} $stubs {
    set ty [track_y {*}$key]
    set reach [expr {max(30, [net_width [lindex $key 1]] / 2)}]
    set via_half [via_half_y [lindex $key 1]]
    foreach stub $stub_list {
        lassign $stub x hw y_from
        if {$y_from < $ty} {
            rect metal2 [expr {$x - $hw}] $y_from [expr {$x + $hw}] [expr {$ty + $reach}]
        } else {
            rect metal2 [expr {$x - $hw}] [expr {$ty - $reach}] [expr {$x + $hw}] $y_from
        }
        via via2 $x $ty 20 $via_half
    }
}

# Trunks, one a net in each half channel

dict for {half nets} $half_nets {
    foreach net $nets {
        set ty [track_y $half $net]
        set xs {}
        if {[dict exists $stubs "$half $net"]} {
            foreach stub [dict get $stubs "$half $net"] { lappend xs [lindex $stub 0] }
        }
        foreach column $columns {
            lassign $column cnet cx - - cw
            if {$cnet eq $net} { lappend xs [expr {$cx - $cw / 2 + 50}] [expr {$cx + $cw / 2 - 50}] }
        }
        if {[dict exists $attachments "$half $net"]} {
            foreach x [dict get $attachments "$half $net"] { lappend xs [expr {$x - 100}] [expr {$x + 100}] }
        }
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 50}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 50}]
        if {$x1 - $x0 < 200} { set x1 [expr {$x0 + 200}] }
        set w [net_width $net]
        rect metal3 $x0 [expr {$ty - $w / 2}] $x1 [expr {$ty + $w / 2}]
    }
}

# Columns and via3

foreach column $columns {
    lassign $column net x y0 y1 w
    if {[dict exists $power_x $net]} {
        # TopMetal1, with via3, via4 and TopVia1 stacked onto each track
        rect metal6 [expr {$x - $w / 2}] $y0 [expr {$x + $w / 2}] $y1
        foreach half [halves_of $net] {
            # via3 and TopVia1 in the left half, via4 in the right half, on metal4 and
            # metal5 pads as wide as the track
            set ty [track_y $half $net]
            set hy [expr {[net_width $net] / 2 - 50}]
            set edge [expr {$w / 2 - 100}]
            rect metal4 [expr {$x - $edge - 50}] [expr {$ty - $hy - 50}] [expr {$x + $edge + 50}] [expr {$ty + $hy + 50}]
            rect metal5 [expr {$x - $edge - 50}] [expr {$ty - $hy - 50}] [expr {$x + $edge + 50}] [expr {$ty + $hy + 50}]
            rect via3 [expr {$x - $edge}] [expr {$ty - $hy}] [expr {$x - 40}] [expr {$ty + $hy}]
            rect via5 [expr {$x - $edge}] [expr {$ty - $hy}] [expr {$x - 40}] [expr {$ty + $hy}]
            rect via4 [expr {$x + 40}] [expr {$ty - $hy}] [expr {$x + $edge}] [expr {$ty + $hy}]
        }
        continue
    }
    rect metal4 [expr {$x - $w / 2}] $y0 [expr {$x + $w / 2}] $y1
    foreach half [halves_of $net] {
        via via3 $x [track_y $half $net] [expr {max(20, $w / 2 - 50)}] [via_half_y $net]
    }
}

# MIM terminals: the bottom plate by a metal5 tab, the top plate by a TopMetal1 tab onto
# a metal5 island, each to its lane, then metal4 to the track. The lanes are 1.5 um wide:
# a lane of 0.3 um put about 50 ohm between CD1 and vb1. via4 keeps 0.81 um from the
# MIM and TopVia1 1.17 um from the MIM contact, hence the lane offsets.

foreach side {left right} {
    foreach name [dict get $mims $side] {
        set info [dict get $geometry $name]
        set ox [dict get $info x]
        set oy [dict get $info y]
        set facing [dict get $info facing]
        lassign [dict get $info plate] px0 py0 px1 py1
        lassign [dict get $info contact] cx0 cy0 cx1 cy1
        set edge [expr {$facing > 0 ? $ox + $px1 : $ox + $px0}]
        set contact_edge [expr {$facing > 0 ? $ox + $cx1 : $ox + $cx0}]
        set ty [dict get $info tab_y]
        lassign [dict get $info lanes] bottom_lane top_lane
        lassign [dict get $info nets] top_net bottom_net
        lassign [dict get $info halves] top_half bottom_half

        rect metal5 $edge [expr {$ty - 150}] [expr {$bottom_lane + $facing * 150}] [expr {$ty + 150}]
        via via4 $bottom_lane $ty 100

        rect metal6 [expr {$contact_edge - $facing * 400}] [expr {$ty - 164}] \
            [expr {$top_lane + $facing * 130}] [expr {$ty + 164}]
        rect metal5 [expr {$top_lane - 150}] [expr {$ty - 150}] [expr {$top_lane + 150}] [expr {$ty + 150}]
        via via5 $top_lane $ty 62
        via via4 $top_lane $ty 100

        foreach lane [list $bottom_lane $top_lane] net [list $bottom_net $top_net] half [list $bottom_half $top_half] {
            set lane_y [track_y $half $net]
            set half_lane [expr {$lane_width / 2}]
            rect metal4 [expr {$lane - $half_lane}] [expr {min($ty, $lane_y) - 150}] [expr {$lane + $half_lane}] [expr {max($ty, $lane_y) + 150}]
            via via3 $lane $lane_y 100 [via_half_y $net]
        }
    }
}

# RF region helpers. A device block is drawn in the frame of its generated cell and
# placed with an orientation; xf maps a box of that frame into the top cell.

proc g {value} { return [expr {round($value * $::G)}] }

proc placement {orient x y} {
    lassign [dict get {0 {1 0 0 1} 90 {0 1 -1 0} 180 {-1 0 0 -1} 270 {0 -1 1 0}} $orient] a b d e
    return [list $a $b $x $d $e $y]
}

proc xf {T box} {
    lassign $T a b c d e f
    lassign $box x0 y0 x1 y1
    set ax [expr {$a * $x0 + $b * $y0 + $c}]
    set ay [expr {$d * $x0 + $e * $y0 + $f}]
    set bx [expr {$a * $x1 + $b * $y1 + $c}]
    set by [expr {$d * $x1 + $e * $y1 + $f}]
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

proc grow {box d} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 - $d}] [expr {$y0 - $d}] [expr {$x1 + $d}] [expr {$y1 + $d}]]
}

proc xrect {T layer box} { rect $layer {*}[xf $T $box] }

# Anchors of the placed blocks, and heights in the RF region in um
proc at {name} { return [dict get $::anchors $name] }
proc ry {value} { return [expr {$::rf_y0 + [g $value]}] }

# Metal from layer `from` to layer `to` over a box, with a via area between each pair.
# via1 to via4 keep 0.25 um of metal along the box and at least 0.1 um across it, TopVia1
# 0.35 um of TopMetal1 all round. Any box of another net that reaches metal5 cuts a hole
# in the vss plane.
proc stack {box from to {net ""}} {
    lassign $box x0 y0 x1 y1
    if {$from <= 5 && $to >= 5 && $net ne "vss"} { lappend ::plane_holes [grow $box 120] }
    for {set m $from} {$m <= $to} {incr m} { rect metal$m $x0 $y0 $x1 $y1 }
    for {set m $from} {$m < $to} {incr m} {
        if {$m <= 4} {
            set ix [expr {min(50, ($x1 - $x0 - 40) / 2)}]
            set iy [expr {min(50, ($y1 - $y0 - 40) / 2)}]
            if {min($ix, $iy) < 10} { error "stack: box $box too narrow for via$m" }
        } else {
            set ix [dict get {5 70 6 20} $m]
            set iy $ix
        }
        rect via$m [expr {$x0 + $ix}] [expr {$y0 + $iy}] [expr {$x1 - $ix}] [expr {$y1 - $iy}]
    }
}

# A metal5 tab from a MIM's bottom plate that is not on vss, with its hole in the plane
proc plate_tab {box} {
    rect metal5 {*}$box
    lappend ::plane_holes [grow $box 120]
}

proc place_cell {name orient x y} {
    set info [dict get $::rf_geometry $name]
    box [um $x] [um $y] [um $x] [um $y]
    getcell [dict get $info def] $orient child 0 0
    identify $name
    return [placement $orient $x $y]
}

# RF MOS block. The gate pads at both ends of the fingers are joined by metal1 bars with a
# metal2 strap on each, and metal2-metal3 links at the sides close them into a ring. Every
# strip carries a metal3 finger to a bus above the device (net up) or below it (the other
# net). Each bus is stacked to metal5 or TopMetal1, and a tap ring on vss goes round the
# whole. A reach holds the links and buses at least that far from the centre, so that
# blocks with shorter fingers line up with their neighbours. A block in a row can keep a
# single link and tie its ring to the plane on its outer sides only, and its fingers can
# cover only the half of each strip toward their bus. Anchors: NAME.up, NAME.down (buses),
# NAME.left, NAME.right (links), NAME.ring.
proc rf_mos {name orient x y up {up_top 6} {down_top 6} {strap 70} {reach 0} {links {left right}} {ties {left right}} {half 0}} {
    set T [place_cell $name $orient $x $y]
    set info [dict get $::rf_geometry $name]
    lassign [dict get $info strip_y] sy0 sy1
    lassign [dict get $info gate_top] - ty0 - ty1
    lassign [dict get $info gate_bottom] - by0 - by1
    set strips [dict get $info strips]
    set first [lindex $strips 0 0]
    set last [lindex $strips end 1]
    set lx0 [expr {$first - 130}]
    set lx1 [expr {$first - 50}]
    set rx0 [expr {$last + 50}]
    set rx1 [expr {$last + 130}]
    set bus 400

    # gate bars, straps and side links
    xrect $T metal1 [list $lx0 $ty0 $rx1 [expr {$ty1 + $strap}]]
    xrect $T via1 [list [expr {$lx0 + 10}] [expr {$ty1 + 20}] [expr {$rx1 - 10}] [expr {$ty1 + $strap - 10}]]
    xrect $T metal2 [list $lx0 [expr {$ty1 + 10}] $rx1 [expr {$ty1 + $strap}]]
    xrect $T metal1 [list $lx0 [expr {$by0 - $strap}] $rx1 $by1]
    xrect $T via1 [list [expr {$lx0 + 10}] [expr {$by0 - $strap + 10}] [expr {$rx1 - 10}] [expr {$by0 - 20}]]
    xrect $T metal2 [list $lx0 [expr {$by0 - $strap}] $rx1 [expr {$by0 - 10}]]
    set gate_top [expr {max($ty1 + $strap, $reach)}]
    set gate_bottom [expr {min($by0 - $strap, -$reach)}]
    foreach {x0 x1 side} [list $lx0 $lx1 left $rx0 $rx1 right] {
        if {$side ni $links} continue
        set link [list $x0 $gate_bottom $x1 $gate_top]
        foreach layer {metal2 metal3} { xrect $T $layer $link }
        xrect $T via2 [list [expr {$x0 + 20}] [expr {$gate_bottom + 50}] [expr {$x1 - 20}] [expr {$gate_top - 50}]]
        dict set ::anchors $name.$side [xf $T $link]
    }

    # fingers and buses
    set up_bus [list $lx0 [expr {$gate_top + 50}] $rx1 [expr {$gate_top + 50 + $bus}]]
    set down_bus [list $lx0 [expr {$gate_bottom - 50 - $bus}] $rx1 [expr {$gate_bottom - 50}]]
    set mid [expr {($sy0 + $sy1) / 2}]
    foreach strip $strips net [dict get $info nets] {
        lassign $strip x0 x1
        if {$net eq $up} {
            set from [expr {$half ? $mid : $sy0}]
            xrect $T via2 [list $x0 [expr {$from + 50}] $x1 [expr {$sy1 - 50}]]
            xrect $T metal3 [list $x0 $from $x1 [expr {[lindex $up_bus 1] + 10}]]
        } else {
            set to [expr {$half ? $mid : $sy1}]
            xrect $T via2 [list $x0 [expr {$sy0 + 50}] $x1 [expr {$to - 50}]]
            xrect $T metal3 [list $x0 [expr {[lindex $down_bus 3] - 10}] $x1 $to]
            set down $net
        }
    }
    stack [xf $T $up_bus] 3 $up_top $up
    stack [xf $T $down_bus] 3 $down_top $down
    dict set ::anchors $name.up [xf $T $up_bus]
    dict set ::anchors $name.down [xf $T $down_bus]

    # tap ring with a stack to the vss plane at each corner of a tied side
    set inner [grow [list $lx0 [lindex $down_bus 1] $rx1 [lindex $up_bus 3]] 100]
    set outer [grow $inner 60]
    lassign $inner ix0 iy0 ix1 iy1
    lassign $outer ox0 oy0 ox1 oy1
    foreach side [list [list $ox0 $oy0 $ix0 $oy1] [list $ix1 $oy0 $ox1 $oy1] \
            [list $ox0 $oy0 $ox1 $iy0] [list $ox0 $iy1 $ox1 $oy1]] {
        xrect $T psubdiff $side
        xrect $T psubdiffcont [grow $side -14]
        xrect $T metal1 $side
    }
    foreach {cx side} [list [expr {$ox0 + 30}] left [expr {$ox1 - 30}] right] {
        if {$side ni $ties} continue
        foreach cy [list [expr {$oy0 + 30}] [expr {$oy1 - 30}]] {
            stack [xf $T [list [expr {$cx - 60}] [expr {$cy - 60}] [expr {$cx + 60}] [expr {$cy + 60}]]] 1 5 vss
        }
    }
    dict set ::anchors $name.ring [xf $T $outer]
    return $T
}

# Resistor: anchors NAME.a (the first net's terminal, on top of the generated cell) and NAME.b
proc rf_res {name orient x y} {
    set T [place_cell $name $orient $x $y]
    set info [dict get $::rf_geometry $name]
    dict set ::anchors $name.a [xf $T [dict get $info top]]
    dict set ::anchors $name.b [xf $T [dict get $info bottom]]
    dict set ::anchors $name.body [xf $T [dict get $info body]]
    return $T
}

# MIM: TopMetal1 over the whole contact as the top plate. A bottom plate that is not vss
# cuts its hole in the plane. Anchors NAME.top (TopMetal1) and NAME.plate (metal5).
proc rf_cap {name x y} {
    set T [place_cell $name 0 $x $y]
    set info [dict get $::rf_geometry $name]
    set top [xf $T [grow [dict get $info contact] 40]]
    rect metal6 {*}$top
    set plate [xf $T [dict get $info plate]]
    if {[lindex [dict get $info nets] 1] ne "vss"} { lappend ::plane_holes [grow $plate 120] }
    dict set ::anchors $name.top $top
    dict set ::anchors $name.plate $plate
    return $T
}

# Outer edges of an RF MOS block's tap ring, relative to the origin of its cell
proc ring_span {name} {
    set strips [dict get $::rf_geometry $name strips]
    return [list [expr {[lindex $strips 0 0] - 290}] [expr {[lindex $strips end 1] + 290}]]
}

# Places RF MOS block NAME of a group in a row, its ring's left edge at x, and returns
# where the next block starts, sharing the ring. Every block of the group reaches as far
# as its tallest one, keeps its right link only and ties the sides in TIES to the plane.
# HALF gives it fingers over half of each strip.
proc rf_mos_next {name x up group ties {half 0}} {
    set reach 0
    foreach member $group {
        set reach [expr {max($reach, [lindex [dict get $::rf_geometry $member gate_top] 3] + 70)}]
    }
    lassign [ring_span $name] left right
    rf_mos $name 0 [expr {$x - $left}] [ry $::row] $up 6 6 70 $reach right $ties $half
    return [expr {$x - $left + $right - 60}]
}

# Gate resistor RES below block NAME, centred at x, its top terminal reached in metal2 from
# the block's gate link on SIDE, under the bus and across the tap ring
proc rf_gate {name side res x} {
    set link [at $name.$side]
    rf_res $res 0 $x [ry [expr {$::row - 9}]]
    set a [at $res.a]
    rect metal2 [x0 $link] [y0 $a] [x1 $link] [y0 $link]
    rect metal2 [expr {min([x0 $link], [x0 $a])}] [y0 $a] [expr {max([x1 $link], [x1 $a])}] [y1 $a]
}

# Stack from the bottom terminal of gate resistor RES up to layer TOP, to start its line.
# A stack to TopMetal2 is 2.15 um wide for TopVia2, one to TopMetal1 1.7 um for its width.
proc gate_stack {res top} {
    set b [at $res.b]
    set half [expr {$top == 7 ? 215 : 170}]
    set xc [expr {([x0 $b] + [x1 $b]) / 2}]
    set box [list [expr {$xc - $half}] [expr {[y1 $b] - 2 * $half}] [expr {$xc + $half}] [y1 $b]]
    stack $box 2 $top line
    return $box
}

# Gate-line driver: the NMOS and then the PMOS side by side, with their gate pads on one
# metal1 bar. The p-tap column left of the NMOS and the NMOS source go to the vss plane,
# the PMOS source by a stack to the vb2 rail on TopMetal2, and the n-tap to the vdd rail
# on metal1. The output leaves by a stack to TopMetal1 above the PMOS. Anchors NAME.gate
# (the metal2 below the bar) and NAME.out (the output stack).
proc rf_driver {name nmos pmos x} {
    global driver_gate driver_tap vb2_rail
    set nt [dict get $::rf_geometry $nmos]
    set pt [dict get $::rf_geometry $pmos]
    set xn [expr {$x + 260}]
    set xp [expr {$xn + 290}]
    set yn [expr {$driver_gate - [lindex [dict get $nt gate_m1] 1]}]
    set yp [expr {$driver_gate - [lindex [dict get $pt gate_m1] 1]}]
    foreach device [list $nmos $pmos] cx [list $xn $xp] cy [list $yn $yp] {
        box [um $cx] [um $cy] [um $cx] [um $cy]
        getcell [dict get $::rf_geometry $device def] child 0 0
        identify $device
    }

    # gate bar, and the via below its middle
    set xg [expr {($xn + $xp) / 2}]
    rect metal1 [expr {$xn - 26}] $driver_gate [expr {$xp + 26}] [expr {$driver_gate + 32}]
    rect metal1 [expr {$xg - 26}] [expr {$driver_gate - 80}] [expr {$xg + 26}] [expr {$driver_gate + 10}]
    via via1 $xg [expr {$driver_gate - 50}]
    set gate [list [expr {$xg - 25}] [expr {$driver_gate - 100}] [expr {$xg + 25}] $driver_gate]
    rect metal2 {*}$gate
    dict set ::anchors $name.gate $gate

    # strips: NMOS source left, drains in the middle, PMOS source right
    lassign [dict get $nt strips] n_source n_drain
    lassign [dict get $pt strips] p_drain p_source
    lassign [dict get $nt diff] - ndy0 - ndy1
    lassign [dict get $pt diff] - pdy0 - pdy1
    rect metal2 [expr {$xn + [lindex $n_drain 1] - 40}] [expr {$yn + $ndy1 - 50}] \
        [expr {$xp + [lindex $p_drain 0] + 40}] [expr {$yn + $ndy1}]

    # vss: p-tap column and NMOS source by metal1 into a stack to the plane
    set tap [list [expr {$x + 60}] [expr {$yn + $ndy0}] [expr {$x + 120}] [expr {$yn + $ndy1 + 120}]]
    rect psubdiff {*}$tap
    rect psubdiffcont [expr {[x0 $tap] + 14}] [expr {[y0 $tap] + 14}] [expr {[x1 $tap] - 14}] [expr {[y1 $tap] - 14}]
    rect metal1 [x0 $tap] [y0 $tap] [x1 $tap] [y1 $tap]
    rect metal1 [x0 $tap] [expr {$yn + $ndy0}] [expr {$xn + [lindex $n_source 0]}] [expr {$yn + $ndy1}]
    stack [list $x [expr {[y1 $tap] - 120}] [expr {$x + 120}] [y1 $tap]] 1 5 vss
    rect metal2 [expr {$xn + [lindex $n_source 0]}] [expr {$yn + $ndy0 - 40}] [expr {$xn + [lindex $n_source 1]}] [expr {$yn + $ndy1 + 80}]

    # vb2: via2 on the PMOS source, metal3 to a stack onto the rail
    set sx [expr {$xp + ([lindex $p_source 0] + [lindex $p_source 1]) / 2}]
    via via2 $sx [expr {$yp + $pdy0 + 60}] 20
    set vb2_box [list [expr {$xp + 160}] [lindex $vb2_rail 1] [expr {$xp + 590}] [lindex $vb2_rail 3]]
    rect metal3 [expr {$sx - 30}] [expr {$yp + $pdy0 + 20}] [x0 $vb2_box] [expr {$yp + $pdy0 + 100}]
    rect metal3 [x0 $vb2_box] [expr {$yp + $pdy0 + 20}] [expr {[x0 $vb2_box] + 100}] [y1 $vb2_box]
    stack $vb2_box 3 7 vb2

    # vdd: n-tap over the PMOS on the metal1 rail, in the PMOS's own n-well
    lassign $driver_tap ty0 ty1
    rect nsubdiff [expr {$xp - 81}] $ty0 [expr {$xp + 81}] $ty1
    rect nsubdiffcont [expr {$xp - 67}] [expr {$ty0 + 14}] [expr {$xp + 67}] [expr {$ty1 - 14}]
    rect nwell [expr {$xp - 143}] [expr {$yp + $pdy0 - 62}] [expr {$xp + 143}] [expr {$ty1 + 62}]

    # output: via2 near the top of the PMOS drain, metal3 up to a stack to TopMetal1
    set dx [expr {$xp + ([lindex $p_drain 0] + [lindex $p_drain 1]) / 2}]
    via via2 $dx [expr {$yp + $pdy1 - 60}] 20
    set out [list [expr {$dx - 164}] [expr {$ty1 + 100}] [expr {$dx + 164}] [expr {$ty1 + 380}]]
    rect metal3 [expr {$dx - 30}] [expr {$yp + $pdy1 - 100}] [expr {$dx + 30}] [y0 $out]
    stack $out 3 6 line
    dict set ::anchors $name.out $out
}

# RF region

set rf_y0 [expr {$cell_y1 + 600}]
set rf_x0_um [expr {$cell_x0 / 200.0}]
set rf_x1_um [expr {$cell_x1 / 200.0}]
set anchors [dict create]
set plane_holes {}

proc x0 {box} { return [lindex $box 0] }
proc y0 {box} { return [lindex $box 1] }
proc x1 {box} { return [lindex $box 2] }
proc y1 {box} { return [lindex $box 3] }
proc U {ux0 uy0 ux1 uy1} { return [list [g $ux0] [ry $uy0] [g $ux1] [ry $uy1]] }

# Floorplan, in um from the left edge and from the bottom of the RF region. The top band
# holds the devices in signal order along the top edge, on the centre line `row`: M1, then
# M2's four groups to outd and their three dump devices to vdd, then the follower. Below
# M2's groups lie their gate resistors, the decoupling of the six gate lines in one row of
# MIMs and the drivers of the lines under it. CD1 fills the lower left, next to the vb1
# pin, with CD2 and CD3B to its right, and the bias decoupling of vb4 sits at the far end
# of RB4.

set row 113
set top_edge [expr {$row + 18.5}]

rf_mos  M1  0   [g 8.3]   [ry $row] x 6 6 170
rf_res  RG  90  [g -0.3]  [ry [expr {$row + 7.5}]]
rf_mos  M3  0   [g -1.3]  [ry [expr {$row - 8.7}]] in 6 6
rf_cap  CD3     [g -1.5]  [ry [expr {$row - 17}]]
rf_cap  CC3     [g 7.8]   [ry [expr {$row - 20}]]
rf_cap  CC4     [g 23.5]  [ry [expr {$row - 16.8}]]
rf_res  RD2 0   [g 28.5]  [ry [expr {$row + 1.5}]]
set x [g 31]
set groups {M2A M2B M2C M2D M2DD M2CD M2BD}
foreach name {M2A M2B M2C M2D} ties {left {} {} right} { set x [rf_mos_next $name $x y $groups $ties] }
# M2D's outd bus and M2DD's vdd bus need TopMetal1's 1.64 um between them, so their rings
# stand 0.3 um apart instead of sharing a side.
incr x 120
foreach name {M2DD M2CD M2BD} ties {left {} right} { set x [rf_mos_next $name $x y $groups $ties 1] }
rf_gate M2A right RG2A [g 35.2]
rf_gate M2B right RG2B [g 38.8]
rf_gate M2C right RG2C [g 42.6]
rf_gate M2D right RG2D [g 52.8]
rf_gate M2DD right RG2DD [g 56.5]
rf_gate M2CD right RG2CD [g 60.8]
rf_gate M2BD right RG2BD [g 65.1]
rf_cap  COB     [g 37.1]  [ry [expr {$row - 16.6}]]
rf_cap  COC     [g 46.05] [ry [expr {$row - 17.85}]]
rf_cap  COD     [g 58.25] [ry [expr {$row - 19.85}]]
rf_cap  CDD     [g 72.45] [ry [expr {$row - 19.85}]]
rf_cap  CDC     [g 84.65] [ry [expr {$row - 17.85}]]
rf_cap  CDB     [g 93.6]  [ry [expr {$row - 16.6}]]
rf_res  RG4 90  [g 71.2]  [ry $row]
rf_mos  M4  0   [g 81]    [ry $row] vdd
rf_mos  M5  0   [g 96.1]  [ry $row] vss 5
rf_res  RB4 270 [g 82.2]  [ry [expr {$row - 7.5}]]
rf_cap  CD4B    [g 111.4] [ry 77]
rf_res  RB3 270 [g 32.2]  [ry 73.5]
rf_res  RD3 90  [g 14]    [ry 71.3]
rf_cap  CD2     [g 79.9]  [ry 54.6]
rf_cap  CD3B    [g 78]    [ry 21.5]
rf_cap  CD1     [g 30]    [ry 36.5]

# Drivers of the gate lines, each under its MIM, with their select tracks below them, the
# vb2 rail over them on TopMetal2 and the vdd rail on metal1 along their n-taps
set driver_gate [ry [expr {$row - 34.4}]]
set driver_tap [list [ry [expr {$row - 29.7}]] [ry [expr {$row - 29.4}]]]
set vb2_rail [list [g 34.1] [ry [expr {$row - 33.6}]] [g 97] [ry [expr {$row - 31.45}]]]
rf_driver DOB MOBN MOBP [g 36.6]
rf_driver DOC MOCN MOCP [g 43]
rf_driver DOD MODN MODP [g 53.5]
rf_driver DDD MDDN MDDP [g 71]
rf_driver DDC MDCN MDCP [g 81.5]
rf_driver DDB MDBN MDBP [g 91]
rect metal7 {*}$vb2_rail
rect metal1 [g 35.5] [lindex $driver_tap 0] [g 95.5] [lindex $driver_tap 1]

# M1: gate loop from the g1 pin through RG to the left link of the gate ring, source on
# the in strap with M3, drain up to the x pin
set link [at M1.left]
stack [list [x0 [at RG.a]] [y0 $link] [x1 [at RG.a]] [y1 $link]] 2 3
rect metal2 [x0 [at RG.a]] [y0 $link] [x1 $link] [y1 $link]
rect metal3 [x0 [at RG.a]] [y0 $link] [x1 $link] [y1 $link]
stack [list [x0 [at RG.a]] [y0 [at RG.a]] [expr {[x1 [at RG.a]] + 80}] [y1 [at RG.a]]] 2 4
set g1_strap [list [g $rf_x0_um] [ry [expr {$row + 1}]] [x1 [at RG.b]] [ry [expr {$row + 17}]]]
stack $g1_strap 2 6 g1
set in_strap [list [g $rf_x0_um] [y0 [at M3.up]] [x1 [at M1.down]] [y1 [at M1.down]]]
rect metal6 {*}$in_strap
set x_strap [list [x0 [at M1.up]] [y0 [at M1.up]] [x1 [at M1.up]] [ry $top_edge]]
rect metal6 {*}$x_strap

# M3: gate from CC3's bottom plate, drain on CD3 and, by a metal4 lane, on RD3
set link [at M3.right]
rect metal3 [x0 $link] [ry [expr {$row - 9.2}]] [g 4.3] [ry [expr {$row - 7.2}]]
stack [U 1.3 [expr {$row - 9.2}] 4.3 [expr {$row - 7.2}]] 3 4
rect metal4 {*}[U 1.3 [expr {$row - 13.6}] 4.3 [expr {$row - 7.2}]]
stack [U 1.3 [expr {$row - 13.6}] 4.3 [expr {$row - 12.6}]] 4 5 g3
plate_tab [U 1.3 [expr {$row - 14.6}] 4.3 [expr {$row - 12.6}]]
set d3_strap [list [x0 [at M3.down]] [y0 [at CD3.top]] [x1 [at M3.down]] [y1 [at M3.down]]]
rect metal6 {*}$d3_strap
set rd3_box [list [g -3.6] [y0 [at RD3.b]] [x1 [at RD3.b]] [ry 73.1]]
stack $rd3_box 2 4 d3
set box [list [g -3.7] [expr {[y0 [at CD3.plate]] - 380}] [g -2] [expr {[y0 [at CD3.plate]] - 80}]]
rect metal4 [x0 $box] [y0 $rd3_box] [g -2.6] [y1 $box]
stack $box 4 6 d3
rect metal6 [x0 $box] [y0 $box] [x1 $box] [y1 [at CD3.top]]

# RB3 from M3's gate, by a tab on CC3's bottom plate, to CD3B by a metal4 lane under CD2
stack [list [expr {[x0 [at RB3.a]] - 40}] [expr {[y0 [at RB3.a]] - 20}] [x1 [at RB3.a]] [expr {[y1 [at RB3.a]] + 20}]] 2 3
rect metal3 [x0 [at RB3.a]] [y0 [at RB3.a]] [g 2.3] [ry 74.9]
set box [list [g 1.3] [expr {[y0 [at CC3.plate]] - 320}] [g 2.3] [expr {[y0 [at CC3.plate]] - 120}]]
rect metal3 [g 1.55] [ry 73.9] [g 2.05] [y1 $box]
stack $box 3 5 g3
plate_tab [list [x0 $box] [y0 $box] [x1 $box] [expr {[y0 [at CC3.plate]] + 40}]]
set vb3_box [list [x0 [at RB3.b]] [ry 71.9] [expr {[x0 [at RB3.b]] + 400}] [ry 73.9]]
stack $vb3_box 2 4 vb3
set box [list [expr {[x0 $vb3_box] + 120}] [expr {[y1 [at CD3B.plate]] + 60}] [expr {[x0 $vb3_box] + 460}] [expr {[y0 [at CD2.plate]] - 240}]]
rect metal4 [x0 $box] [y0 $box] [expr {[x0 $box] + 200}] [y1 $vb3_box]
stack $box 4 6 vb3
rect metal6 [x0 $box] [expr {[y1 [at CD3B.top]] - 280}] [expr {[x0 [at CD3B.top]] + 280}] [y1 $box]

# M2's groups: sources up to the y plate and pin, drains down to the outd bar, which
# lands on CC4 and carries RD2, or to the vdd bar of the dump devices
set y_bar [list [x0 [at M2A.up]] [y0 [at M2A.up]] [x1 [at M2BD.up]] [expr {[y1 [at M2A.up]] + 200}]]
rect metal6 {*}$y_bar
set centre [expr {([x0 $y_bar] + [x1 $y_bar]) / 2}]
set y_strap [list [expr {$centre - 1000}] [y0 $y_bar] [expr {$centre + 1000}] [ry $top_edge]]
rect metal6 {*}$y_strap
set outd_bar [list [x0 [at M2A.down]] [y0 [at M2A.down]] [x1 [at M2D.down]] [y1 [at M2D.down]]]
rect metal6 {*}$outd_bar
set outd_strap [list [g 22] [expr {[y1 [at CC4.top]] - 100}] [expr {[x0 [at M2A.down]] + 40}] [y1 [at M2A.down]]]
rect metal6 {*}$outd_strap
rect metal6 [x1 [at CC3.top]] [ry [expr {$row - 25}]] [x0 [at CC4.top]] [ry [expr {$row - 20}]]
stack [list [x0 [at RD2.b]] [y0 $outd_bar] [x1 [at RD2.b]] [y1 [at RD2.b]]] 2 6 outd
set pk_strap [list [x0 [at RD2.a]] [y0 [at RD2.a]] [x1 [at RD2.a]] [ry $top_edge]]
stack $pk_strap 2 6 pk
set vdd_bar [list [x0 [at M2DD.down]] [y0 [at M2DD.down]] [g 70] [y1 [at M2DD.down]]]
rect metal6 {*}$vdd_bar
set vdd_riser [list [g 67.8] [expr {[y0 $vdd_bar] - 300}] [g 70] [ry [expr {$row + 6.7}]]]
rect metal6 {*}$vdd_riser
stack [list [x0 $vdd_riser] [y0 $vdd_riser] [x1 $vdd_riser] [y0 $vdd_bar]] 4 6 vdd

# Gate lines. Each resistor's line starts at a stack under it: B, C and D drop on
# TopMetal1 onto their MIMs below, the dump devices' lines cross over the MIM row on
# TopMetal2, nested so that none crosses another, and A takes vb2 from the rail on
# TopMetal2. The drivers reach the bottom of their MIMs on TopMetal1.
foreach res {RG2B RG2C RG2D} cap {COB COC COD} {
    set box [gate_stack $res 6]
    rect metal6 [x0 $box] [expr {[y1 [at $cap.top]] - 200}] [x1 $box] [y1 $box]
}
set box [gate_stack RG2A 7]
rect metal7 [x0 $box] [lindex $vb2_rail 1] [x1 $box] [y1 $box]
foreach res {RG2DD RG2CD RG2BD} cap {CDD CDC CDB} depth {24.5 20.4 16.3} {
    set box [gate_stack $res 7]
    set land [list [expr {[x0 [at $cap.top]] + 140}] [ry [expr {$row - $depth}]] [expr {[x0 [at $cap.top]] + 570}] [ry [expr {$row - $depth + 2.1}]]]
    rect metal7 [x0 $box] [y0 $land] [x1 $box] [y1 $box]
    rect metal7 [x0 $box] [y0 $land] [x1 $land] [y1 $land]
    stack $land 6 7 line
}
foreach driver {DOB DOC DOD DDD DDC DDB} cap {COB COC COD CDD CDC CDB} {
    set out [at $driver.out]
    rect metal6 [x0 $out] [y0 $out] [x1 $out] [expr {[y0 [at $cap.top]] + 200}]
}

# vb2 onto its rail from CD2's top plate, and vdd onto the drivers' n-tap rail from the
# dump devices' bar
set box [list [g 64.2] [lindex $vb2_rail 1] [g 66.4] [lindex $vb2_rail 3]]
rect metal6 [x0 $box] [expr {[y1 [at CD2.top]] - 200}] [x1 $box] [y1 $box]
stack $box 6 7 vb2
rect metal4 [x0 $vdd_riser] [expr {[lindex $driver_tap 0] - 40}] [expr {[x0 $vdd_riser] + 100}] [y0 $vdd_riser]
stack [list [x0 $vdd_riser] [expr {[lindex $driver_tap 0] - 40}] [expr {[x0 $vdd_riser] + 160}] [expr {[lindex $driver_tap 1] + 40}]] 1 4

# Follower: g4 from CC4's top corner under M2's groups to RG4 and RB4, M4 drain on vdd,
# the sources of M4 and M5 on the out strap to the right edge
plate_tab [list [g 27] [expr {[y1 [at CC4.plate]] - 40}] [g 29] [ry [expr {$row - 5.8}]]]
stack [U 27 [expr {$row - 7.3}] 29 [expr {$row - 5.8}]] 3 5 g4
rect metal3 {*}[U 27 [expr {$row - 7.3}] [expr {[x1 [at RG4.b]] / 200.0}] [expr {$row - 5.8}]]
stack [list [x0 [at RG4.b]] [ry [expr {$row - 7.3}]] [x1 [at RG4.b]] [y1 [at RG4.b]]] 2 3
set link [at M4.left]
stack [list [x0 [at RG4.a]] [y0 $link] [x1 [at RG4.a]] [y1 $link]] 2 3
rect metal2 [x0 [at RG4.a]] [y0 $link] [x1 $link] [y1 $link]
rect metal3 [x0 [at RG4.a]] [y0 $link] [x1 $link] [y1 $link]
stack [list [x0 [at RB4.a]] [expr {[y0 [at RB4.a]] - 20}] [expr {[x1 [at RB4.a]] + 40}] [expr {[y1 [at RB4.a]] + 20}]] 2 3
rect metal3 [x1 [at RG4.b]] [y0 [at RB4.a]] [x1 [at RB4.a]] [y1 [at RB4.a]]
rect metal3 [x0 [at RG4.b]] [y0 [at RB4.a]] [x1 [at RG4.b]] [ry [expr {$row - 5.9}]]
set vb4_box [list [x0 [at RB4.b]] [expr {[y1 [at RB4.b]] - 400}] [expr {[x0 [at RB4.b]] + 400}] [y1 [at RB4.b]]]
stack $vb4_box 2 6 vb4
set box [list [x0 [at CD4B.top]] [expr {[y1 [at CD4B.top]] - 100}] [expr {[x0 [at CD4B.top]] + 340}] [y1 $vb4_box]]
rect metal6 {*}$box
rect metal6 [x0 $vb4_box] [y0 $vb4_box] [x1 $box] [y1 $vb4_box]
set out_strap [list [x0 [at M4.down]] [y0 [at M4.down]] [g $rf_x1_um] [y1 [at M4.down]]]
rect metal6 {*}$out_strap
set vdd_top [list [x0 [at M4.up]] [y0 [at M4.up]] [g 112] [ry [expr {$row + 5.5}]]]
rect metal6 [x0 [at M4.up]] [y0 [at M4.up]] [x1 [at M4.up]] [y1 $vdd_top]
stack [list [x0 [at M4.up]] [y0 [at M4.up]] [x1 [at M4.up]] [y1 $vdd_top]] 6 7
rect metal7 {*}$vdd_top
set box [list [x0 $vdd_riser] [ry [expr {$row + 4.6}]] [x1 $vdd_riser] [y1 $vdd_riser]]
stack $box 6 7
rect metal7 [x0 $box] [y0 $box] [x1 [at M4.up]] [y1 $box]

# Bias lines from the top of the bias region: metal4 up, metal3 across where they must,
# each onto the top plate of its decoupling MIM, vbn onto M5's gate and the six selects
# onto their drivers

proc exit_x {net} { return [lindex [lsearch -inline -index 0 $::columns $net] 1] }
proc riser {net y_top} {
    lassign [lsearch -inline -index 0 $::columns $net] - x - - width
    rect metal4 [expr {$x - $width / 2}] $::cell_y1 [expr {$x + $width / 2}] $y_top
}

riser vb1 [ry 1.9]
stack [list [expr {[exit_x vb1] - 150}] [ry 0.4] [expr {[exit_x vb1] + 150}] [ry 1.9]] 3 4
rect metal3 {*}[U 63.4 0.4 [expr {[exit_x vb1] / 200.0 + 0.75}] 1.9]
stack [U 63.4 0.4 64.4 1.9] 3 4
rect metal4 {*}[U 63.4 0.4 64.4 6.5]
set box [U 63.4 4.5 65.4 6.5]
stack $box 4 6 vb1
rect metal6 [expr {[x1 [at CD1.top]] - 200}] [y0 $box] [x1 $box] [y1 $box]

riser vb2 [ry 46]
set box [list [expr {[exit_x vb2] - 240}] [ry 44] [expr {[exit_x vb2] + 150}] [ry 46]]
stack $box 4 6 vb2
rect metal6 [expr {[x1 [at CD2.top]] - 400}] [y0 $box] [x1 $box] [y1 $box]

riser vb3 [ry 5.5]
stack [list [expr {[exit_x vb3] - 30}] [ry 4.3] [expr {[exit_x vb3] + 30}] [ry 5.5]] 3 4
set box [U 91.8 3.9 93.6 5.6]
rect metal3 [x0 $box] [ry 4.3] [expr {[exit_x vb3] + 30}] [ry 5.5]
stack $box 3 6 vb3
rect metal6 [expr {[x1 [at CD3B.top]] - 400}] [y0 $box] [x1 $box] [expr {[y0 [at CD3B.top]] + 400}]

riser vb4 [ry 62]
set box [list [expr {[exit_x vb4] - 380}] [ry 60] [expr {[exit_x vb4] + 30}] [ry 62]]
stack $box 4 6 vb4
rect metal6 [x0 $box] [y0 $box] [x1 $box] [expr {[y0 [at CD4B.top]] + 100}]

riser vbn [expr {[ry $row] + 200}]
stack [list [expr {[exit_x vbn] - 30}] [ry [expr {$row - 1}]] [expr {[exit_x vbn] + 30}] [ry [expr {$row + 1}]]] 3 4
rect metal3 [x0 [at M5.right]] [ry [expr {$row - 1}]] [expr {[exit_x vbn] + 30}] [ry [expr {$row + 1}]]

foreach net {ob_n oc_n od_n dd_n dc_n db_n} driver {DOB DOC DOD DDD DDC DDB} track {0 1 2 3 4 5} {
    set gate [at $driver.gate]
    set xg [expr {([x0 $gate] + [x1 $gate]) / 2}]
    set ty [expr {$driver_gate - 180 - $track * $track_pitch}]
    riser $net [expr {$ty + 30}]
    via via3 [exit_x $net] $ty
    rect metal3 [expr {min($xg, [exit_x $net]) - 30}] [expr {$ty - 30}] [expr {max($xg, [exit_x $net]) + 30}] [expr {$ty + 30}]
    via via2 $xg $ty
    rect metal2 [expr {$xg - 25}] [expr {$ty - 30}] [expr {$xg + 25}] [y1 $gate]
}

# vdd: RD3 and M4 by TopMetal2 straps onto the
# TopMetal2 spine that runs down to the vdd pin over the bias region's vdd column
set vdd_spine [list [g 104] 0 [g 112] [ry [expr {$row + 5.5}]]]
rect metal7 {*}$vdd_spine
set column [lsearch -inline -index 0 [lsort -index 1 -integer -decreasing [lsearch -all -inline -index 0 $columns vdd]] vdd]
lassign $column - cx cy0 cy1 cw
rect via6 [expr {$cx - $cw / 2 + 40}] [expr {$cy0 + 40}] [expr {$cx + $cw / 2 - 40}] [expr {$cy1 - 40}]
set rd3_top [list [x0 [at RD3.a]] [ry 70.3] [expr {[x0 [at RD3.a]] + 440}] [ry 72.5]]
stack $rd3_top 2 7 vdd
rect metal7 [x0 $rd3_top] [y0 $rd3_top] [x1 $vdd_spine] [y1 $rd3_top]

# vss: a metal5 plane under the RF region, with holes round every other net that reaches
# metal5 and under the signal straps, fed from a TopMetal2 spine at the left edge and the
# right vss column of the bias region
set vss_spine [list [g -3.5] 0 [g 6] [ry 2.4]]
rect metal7 {*}$vss_spine
set columns_vss [lsort -index 1 -integer [lsearch -all -inline -index 0 $columns vss]]
lassign [lindex $columns_vss 0] - cx cy0 cy1 cw
rect via6 [expr {$cx - $cw / 2 + 40}] [expr {$cy0 + 40}] [expr {$cx + $cw / 2 - 40}] [expr {$cy1 - 40}]
stack [U -3.5 0.1 6 2.4] 5 7 vss
lassign [lindex $columns_vss end] - cx cy0 cy1 cw
rect metal6 [expr {$cx - $cw / 2}] $cy1 [expr {$cx + $cw / 2}] [ry 1.9]
stack [list [expr {$cx - $cw / 2}] [ry 0.1] [expr {$cx + $cw / 2}] [ry 1.9]] 5 6 vss

foreach strap [list $in_strap $outd_strap $outd_bar $g1_strap $d3_strap] {
    lappend plane_holes [grow $strap 120]
}
foreach strap [list $x_strap $y_bar $y_strap $out_strap $pk_strap] {
    lappend plane_holes [grow $strap 400]
}
set rf_box [list $cell_x0 $rf_y0 $cell_x1 [ry $top_edge]]
load rf_plane
box [um [x0 $rf_box]] [um [y0 $rf_box]] [um [x1 $rf_box]] [um [y1 $rf_box]]
paint metal5
foreach hole $plane_holes {
    box [um [x0 $hole]] [um [y0 $hole]] [um [x1 $hole]] [um [y1 $hole]]
    erase metal5
}

# Slots every 16 um keep the plane under the 30 um that the kit allows without slits
for {set sx [expr {[x0 $rf_box] + [g 8]}]} {$sx < [x1 $rf_box]} {incr sx [g 16]} {
    for {set sy [expr {[y0 $rf_box] + [g 8]}]} {$sy < [y1 $rf_box]} {incr sy [g 16]} {
        box [um [expr {$sx - 120}]] [um [expr {$sy - 120}]] [um [expr {$sx + 120}]] [um [expr {$sy + 120}]]
        erase metal5
    }
}

# Slivers left between neighbouring holes break the width rule, so they are erased
drc on
for {set pass 0} {$pass < 4} {incr pass} {
    select top cell
    drc check
    drc catchup
    set slivers {}
    foreach {why boxes} [drc listall why] {
        if {[string match "*(M5.a)*" $why]} { lappend slivers {*}$boxes }
    }
    if {$slivers eq ""} break
    foreach sliver $slivers {
        lassign $sliver sx0 sy0 sx1 sy1
        box [expr {$sx0 - 0.1}]um [expr {$sy0 - 0.1}]um [expr {$sx1 + 0.1}]um [expr {$sy1 + 0.1}]um
        erase metal5
    }
}
drc off
load lna_core
box 0um 0um 0um 0um
getcell rf_plane child 0 0

# Pins of the RF region
proc pin_box {net layer box} { port_label $net $layer {*}$box }
pin_box in metal6 [list [x0 $in_strap] [y0 $in_strap] [expr {[x0 $in_strap] + 100}] [y1 $in_strap]]
pin_box g1 metal6 [list [x0 $g1_strap] [y0 $g1_strap] [expr {[x0 $g1_strap] + 100}] [y1 $g1_strap]]
set vb1_tab [list [g $rf_x0_um] [ry 30] [expr {[x0 [at CD1.top]] + 200}] [ry 40]]
rect metal6 {*}$vb1_tab
pin_box vb1 metal6 [list [x0 $vb1_tab] [y0 $vb1_tab] [expr {[x0 $vb1_tab] + 100}] [y1 $vb1_tab]]
foreach net {x y pk} strap [list $x_strap $y_strap $pk_strap] {
    pin_box $net metal6 [list [x0 $strap] [expr {[y1 $strap] - 100}] [x1 $strap] [y1 $strap]]
}
pin_box out metal6 [list [expr {[x1 $out_strap] - 100}] [y0 $out_strap] [x1 $out_strap] [y1 $out_strap]]
pin_box vdd metal7 [list [x0 $vdd_spine] 0 [x1 $vdd_spine] 100]
pin_box vss metal7 [list [x0 $vss_spine] 0 [x1 $vss_spine] 100]

# Pins

foreach net $bias_pins {
    lassign [lsearch -inline -index 0 $columns $net] - x - - w
    port_label $net metal4 [expr {$x - $w / 2}] $cell_y0 [expr {$x + $w / 2}] [expr {$cell_y0 + 100}]
}

# Checks and output

select top cell
drc on
drc check
drc catchup
set errors [drc list count total]
puts "lna_core: [expr {[dict size $geometry] + [dict size $rf_geometry]}] devices, [llength $columns] columns, [format %.1f [expr {($cell_x1 - $cell_x0) / double($G)}]] x [format %.1f [expr {([ry $top_edge] - $cell_y0) / double($G)}]] um, Magic DRC errors: $errors"
if {$errors > 0} {
    foreach {why boxes} [drc listall why] {
        puts "  $why: [llength $boxes]"
        foreach b [lrange $boxes 0 2] { puts "    at $b" }
    }
}
writeall force lna_core
gds write lna_core.gds
if {$errors > 0} { exit 1 }
quit -noprompt
