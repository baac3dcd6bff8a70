# rx_core layout: LNA and correlator
#
# Run headless from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rx_core.tcl
# Writes build/layout/rx_core.gds.
#
# Devices come from the kit's generators and sit in rows. Each row has a
# channel of metal3 tracks above it: every terminal rises on metal2 to its
# net's track, and every MIM of the row above drops on metal4 to it. Nets
# that meet in more than one channel run on metal4 spines, in slots between
# the tank's MIMs or right of the upper rows. layout/README.md tells more.

# Device sizes, named after the schematic's devices.
# MOS:  type W L fingers   (W is the total width; fingers is the layout's)
#       type n nfet_01v8, nl nfet_01v8_lvt, p pfet_01v8, pl pfet_01v8_lvt
# RES:  type L segments    (res_high_po; r035, r069, r141 give W; the
#                           segments are drawn in series, an even count)
# MIM:  mim W L            (cap_mim_m3_1)
# A device split for common centroid is listed once; its parts (NAME.a,
# NAME.b) each take half of W and of the fingers.
set sizes {
    lna.Cblk       {mim 32 32}
    lna.Cmatch     {mim 2.8 2.8}
    lna.Rmatch     {r069 1.8 2}
    lna.Rbias      {r069 4 2}
    lna.Cby        {mim 30 30}
    lna.Mpd        {n 1 0.15 1}
    lna.M1         {n 60 0.15 10}
    lna.M2         {n 36 0.15 6}
    lna.M3         {n 60 0.15 10}
    lna.M4         {n 36 0.15 6}
    lna.Rload      {r141 5.3 2}
    lna.C0         {mim 2 2}
    lna.Mdrv1n     {n 2 0.15 1}
    lna.Mdrv1p     {p 4 0.15 1}
    lna.Mdrv2n     {n 8 0.15 2}
    lna.Mdrv2p     {p 16 0.15 4}
    lna.Mcomp_n    {n 6 0.15 1}
    lna.Mcomp_p    {p 12 0.15 2}
    lna.Mcomp      {n 8 0.15 1}
    lna.Ctrim0p    {mim 2.4 2.4}
    lna.Mtrim0p    {n 5 0.15 2}
    lna.Ctrim0n    {mim 2.4 2.4}
    lna.Mtrim0n    {n 5 0.15 2}
    lna.Ctrim1p    {mim 3.4 3.4}
    lna.Mtrim1p    {n 10 0.15 2}
    lna.Ctrim1n    {mim 3.4 3.4}
    lna.Mtrim1n    {n 10 0.15 2}
    correlator.M1  {n 0.42 0.15 1}
    correlator.M2  {p 0.84 0.15 1}
    correlator.M3  {n 0.42 0.15 1}
    correlator.M4  {p 0.84 0.15 1}
    correlator.M5  {n 0.42 0.15 1}
    correlator.M6  {n 0.42 0.15 1}
    correlator.M7  {n 0.42 0.15 1}
    correlator.M8  {p 1.26 0.15 1}
    correlator.M9  {p 1.26 0.15 1}
    correlator.M10 {p 1.26 0.15 1}
    correlator.M11 {n 0.42 0.15 1}
    correlator.M12 {n 0.42 0.15 1}
    correlator.M13 {p 0.84 0.15 1}
    correlator.M14 {p 0.84 0.15 1}
    correlator.M15 {n 0.42 0.15 1}
    correlator.M16 {p 0.84 0.15 1}
    correlator.M17 {n 0.42 1 1}
    correlator.M18 {p 0.42 1 1}
    correlator.C1  {mim 4 4}
    correlator.M19 {n 0.42 0.15 1}
    correlator.M20 {p 0.84 0.15 1}
    correlator.M21 {n 0.42 0.15 1}
    correlator.M22 {n 0.42 0.15 1}
    correlator.M23 {n 0.42 0.15 1}
    correlator.M24 {n 0.42 0.15 1}
    correlator.M25 {p 1.68 0.15 1}
    correlator.M26 {p 1.68 0.15 1}
    correlator.M27 {p 1.68 0.15 1}
    correlator.M28 {p 1.68 0.15 1}
    correlator.M29 {n 0.42 0.15 1}
    correlator.M30 {n 0.42 0.15 1}
    correlator.M31 {p 0.84 0.15 1}
    correlator.M32 {p 0.84 0.15 1}
    correlator.M33 {n 0.42 0.15 1}
    correlator.M34 {p 0.84 0.15 1}
    correlator.M35 {n 0.42 0.15 1}
    correlator.M36 {p 0.84 0.15 1}
    correlator.M37 {n 2 0.15 1}
    correlator.M38 {p 4 0.15 1}
    correlator.M39 {n 12 0.15 4}
    correlator.M40 {n 12 0.15 4}
    correlator.M41 {p 4 0.15 1}
    correlator.M42 {p 4 0.15 1}
    correlator.M43 {n 6 0.15 2}
    correlator.M44 {p 12 0.15 4}
    correlator.M45 {nl 4 0.5 1}
    correlator.C2  {mim 30 30}
    correlator.R1  {r035 30 4}
    correlator.R2  {r035 21 2}
    correlator.R3  {r035 14 2}
    correlator.C3  {mim 10 10}
    correlator.M46 {nl 1.2 0.5 1}
    correlator.M47 {p 4 0.15 1}
    correlator.R4  {r035 230 20}
    correlator.C4  {mim 30 30}
    correlator.R5  {r035 136 16}
    correlator.R6  {r035 57 6}
    correlator.R7  {r035 4 2}
    correlator.C5  {mim 10 10}
    correlator.C6  {mim 9 9}
    correlator.C7  {mim 9 9}
    correlator.C8  {mim 6 6}
    correlator.C9  {mim 6 6}
    correlator.R8  {r035 20 6}
    correlator.R9  {r035 20 6}
    correlator.R10 {r035 20 6}
    correlator.R11 {r035 20 6}
    correlator.C10 {mim 9 9}
    correlator.C11 {mim 9 9}
    correlator.C12 {mim 6 6}
    correlator.C13 {mim 6 6}
    correlator.R12 {r035 20 6}
    correlator.R13 {r035 20 6}
    correlator.R14 {r035 20 6}
    correlator.R15 {r035 20 6}
    correlator.M48 {nl 36 0.5 4}
    correlator.M49 {n 8 0.15 2}
    correlator.M50a {nl 2 0.15 1}
    correlator.M51a {nl 2 0.15 1}
    correlator.M52a {nl 2 0.15 1}
    correlator.M53a {nl 2 0.15 1}
    correlator.M54a {nl 2 0.15 1}
    correlator.M55a {nl 2 0.15 1}
    correlator.M50b {nl 2 0.15 1}
    correlator.M51b {nl 2 0.15 1}
    correlator.M52b {nl 2 0.15 1}
    correlator.M53b {nl 2 0.15 1}
    correlator.M54b {nl 2 0.15 1}
    correlator.M55b {nl 2 0.15 1}
    correlator.M56 {nl 12 0.5 2}
    correlator.M57 {nl 12 0.5 2}
    correlator.M58 {n 4 0.15 2}
    correlator.M59 {n 4 0.15 2}
    correlator.M60 {n 1 0.15 1}
    correlator.M61 {n 1 0.15 1}
    correlator.M62 {p 212 0.15 20}
    correlator.M63 {p 20 0.15 4}
    correlator.M64 {p 16 0.15 4}
    correlator.M65 {p 16 0.15 4}
    correlator.M66 {p 8 0.15 2}
    correlator.M67 {p 8 0.15 2}
    correlator.M68 {p 8 0.15 2}
    correlator.M69 {p 8 0.15 2}
    correlator.M70 {pl 20 0.5 4}
    correlator.M71 {pl 20 0.5 4}
    correlator.M72 {p 8 0.15 2}
    correlator.M73 {p 8 0.15 2}
    correlator.M74 {p 2 0.15 1}
    correlator.M75 {p 2 0.15 1}
    correlator.M76 {p 25.8 0.15 6}
    correlator.M77 {p 6.4 0.15 2}
    correlator.M78 {nl 3.2 0.5 1}
    correlator.M80 {nl 1.6 0.5 1}
    correlator.M81 {nl 3.2 0.5 1}
    correlator.M83 {nl 1 0.5 1}
    correlator.M84 {nl 1 0.5 1}
    correlator.M85 {nl 2 0.5 1}
    correlator.M86 {nl 5 0.5 1}
    correlator.M87 {n 4 0.15 1}
    correlator.M88 {n 2 0.5 1}
    correlator.M89 {n 2 0.5 1}
    correlator.M90 {p 1 0.15 1}
    correlator.M91 {n 2 0.15 1}
    correlator.M92 {n 1 0.15 1}
    correlator.M93 {n 1 0.15 1}
    correlator.M94 {n 0.42 0.15 1}
    correlator.M95 {p 0.42 0.15 1}
    correlator.M96 {nl 0.42 0.15 1}
    correlator.M97 {p 0.42 0.15 1}
    correlator.M98 {nl 1 0.15 1}
    correlator.M99 {p 1 0.15 1}
    correlator.C14 {mim 2 2}
    correlator.M100 {n 1 0.15 1}
    correlator.M101 {p 1 0.15 1}
    correlator.M102 {nl 5 0.5 1}
    correlator.M103 {n 4 0.15 1}
    correlator.M104 {n 2 0.5 1}
    correlator.M105 {n 2 0.5 1}
    correlator.M106 {p 1 0.15 1}
    correlator.M107 {n 2 0.15 1}
    correlator.M108 {n 1 0.15 1}
    correlator.M109 {n 1 0.15 1}
    correlator.M110 {n 0.42 0.15 1}
    correlator.M111 {p 0.42 0.15 1}
    correlator.M112 {nl 0.42 0.15 1}
    correlator.M113 {p 0.42 0.15 1}
    correlator.M114 {nl 1 0.15 1}
    correlator.M115 {p 1 0.15 1}
    correlator.C15 {mim 2 2}
    correlator.C16 {mim 2.7 2.7}
    correlator.M116 {n 1 0.15 1}
    correlator.M117 {p 1 0.15 1}
    dummy.n        {nl 2 0.15 1}
    dummy.p        {p 8 0.15 2}
}

# Rows, bottom to top. Each entry is a device (or a part NAME.a, NAME.b)
# and its nets: MOS drain gate source, resistor ends, MIM top bottom;
# 'gap W' leaves W um free, 'slot {NETS}' lets those nets' spines through.
# The LNA's internal nets carry the prefix l_, the correlator's none.
set rows {
    lna {
        lna.Mpd {l_BIAS PD VSS}
        lna.Rbias {l_BIAS VB_LNA}
        gap 63.3
        lna.Mcomp {l_GATE l_CASCODE_B l_GATE}
        lna.Rmatch {l_BIAS l_GATE}
        lna.Mdrv1n {l_EN_B EN_LNA VSS}
        lna.Mdrv2n {l_CASCODE l_EN_B VSS}
        lna.Mcomp_n {l_CASCODE_B l_CASCODE VSS}
        lna.Mdrv1p {l_EN_B EN_LNA VDD}
        lna.Mdrv2p {l_CASCODE l_EN_B VDD}
        lna.Mcomp_p {l_CASCODE_B l_CASCODE VDD}
        lna.Mtrim1p {l_TRIM1_P TRIM1 VSS}
        lna.Mtrim0p {l_TRIM0_P TRIM0 VSS}
        lna.M1 {l_MID_P l_GATE VSS}
        lna.M2 {TANK_P l_CASCODE l_MID_P}
        lna.Rload {TANK_N TANK_P}
        lna.M4 {TANK_N l_CASCODE l_MID_N}
        lna.M3 {l_MID_N l_BIAS VSS}
        lna.Mtrim0n {l_TRIM0_N TRIM0 VSS}
        lna.Mtrim1n {l_TRIM1_N TRIM1 VSS}
    }
    tank_mims {
        lna.Cblk {l_GATE RF_G}
        lna.Cmatch {l_GATE l_BIAS}
        gap 6
        slot {EN_LNA}
        correlator.C9 {GPQ_P TANK_P}
        correlator.C8 {GPP_P TANK_P}
        correlator.C7 {GNQ_P TANK_P}
        correlator.C6 {GNP_P TANK_P}
        gap 2
        lna.Ctrim1p {TANK_P l_TRIM1_P}
        lna.Ctrim0p {TANK_P l_TRIM0_P}
        lna.C0 {TANK_P TANK_N}
        lna.Ctrim0n {TANK_N l_TRIM0_N}
        lna.Ctrim1n {TANK_N l_TRIM1_N}
        correlator.C10 {GNP_N TANK_N}
        correlator.C11 {GNQ_N TANK_N}
        correlator.C12 {GPP_N TANK_N}
        correlator.C13 {GPQ_N TANK_N}
        gap 8
        lna.Cby {l_BIAS VSS}
    }
    squarer_n {
        correlator.R9 {VBN2 GNQ_P}
        correlator.R8 {VBN1 GNP_P}
        correlator.M48 {NT VBN VSS}
        correlator.M49 {NTAIL EN_RX NT}
        correlator.M58 {CORR_N LINK NCA}
        slot {CORR_N}
        correlator.M60 {VCM LINK_B NCA}
        correlator.M56 {NCA IB_CORR NA}
        dummy.n {VSS VSS VSS}
        correlator.M52a {NA GNQ_P NS1A}
        correlator.M50a {NS1A GNP_P NTAIL}
        correlator.M53a {NB GNQ_N NS1A}
        correlator.M55a {NA GNQ_N NS2A}
        correlator.M51a {NS2A GNP_N NTAIL}
        correlator.M54a {NB GNQ_P NS2A}
        correlator.M54b {NB GNQ_P NS2B}
        correlator.M51b {NS2B GNP_N NTAIL}
        correlator.M55b {NA GNQ_N NS2B}
        correlator.M53b {NB GNQ_N NS1B}
        correlator.M50b {NS1B GNP_P NTAIL}
        correlator.M52b {NA GNQ_P NS1B}
        dummy.n {VSS VSS VSS}
        correlator.M57 {NCB IB_CORR NB}
        correlator.M61 {VCM LINK_B NCB}
        correlator.M59 {CORR_P LINK NCB}
        slot {CORR_P}
        correlator.R12 {VBN1 GNP_N}
        correlator.R13 {VBN2 GNQ_N}
    }
    squarer_p {
        correlator.R11 {VBP2 GPQ_P}
        correlator.R10 {VBP1 GPP_P}
        correlator.M73 {CORR_N LINK_B PCB}
        correlator.M75 {VCM LINK PCB}
        correlator.M71 {PCB VCP PB}
        dummy.p {VDD VDD VDD}
        correlator.M64.a {PS1 GPP_P PTAIL}
        correlator.M66 {PA GPQ_P PS1}
        correlator.M67 {PB GPQ_N PS1}
        correlator.M65.a {PS2 GPP_N PTAIL}
        correlator.M65.b {PS2 GPP_N PTAIL}
        correlator.M68 {PB GPQ_P PS2}
        correlator.M69 {PA GPQ_N PS2}
        correlator.M64.b {PS1 GPP_P PTAIL}
        dummy.p {VDD VDD VDD}
        correlator.M70 {PCA VCP PA}
        correlator.M74 {VCM LINK PCA}
        correlator.M72 {CORR_P LINK_B PCA}
        correlator.M63 {PTAIL EN_RX_B PT}
        correlator.R14 {VBP1 GPP_N}
        correlator.R15 {VBP2 GPQ_N}
    }
    memory_n {
        correlator.M84 {VDD CORR_N CMS}
        correlator.M116 {CORR_N RESET VCM}
        correlator.M114 {CORR_N IDLE VCM}
        correlator.M110 {CORR_N ZERO MG_N}
        correlator.M108 {CORR_N LINK MC_N}
        correlator.M112 {VCM IDLE MG_N}
        correlator.M109 {VCM LINK_B MC_N}
        correlator.M107 {MC_N IB_CORR MD_N}
        correlator.M105 {MR_N VCM MS_N}
        correlator.M104 {MD_N MG_N MS_N}
        correlator.M103 {MS_N EN_RX MT_N}
        correlator.M102 {MT_N VBN VSS}
        correlator.M81 {CMS VBN VSS}
        correlator.M85 {VBP_T VCM CMS}
        correlator.M86 {MT_P VBN VSS}
        correlator.M87 {MS_P EN_RX MT_P}
        correlator.M88 {MD_P MG_P MS_P}
        correlator.M89 {MR_P VCM MS_P}
        correlator.M91 {MC_P IB_CORR MD_P}
        correlator.M93 {VCM LINK_B MC_P}
        correlator.M96 {VCM IDLE MG_P}
        correlator.M92 {CORR_P LINK MC_P}
        correlator.M94 {CORR_P ZERO MG_P}
        correlator.M98 {CORR_P IDLE VCM}
        correlator.M100 {CORR_P RESET VCM}
        correlator.M83 {VDD CORR_P CMS}
    }
    memory_p {
        correlator.M117 {CORR_N RESET_B VCM}
        correlator.M115 {CORR_N IDLE_B VCM}
        correlator.M111 {CORR_N ZERO_B MG_N}
        correlator.M113 {VCM IDLE_B MG_N}
        slot {MG_N}
        correlator.M106 {MR_N EN_RX_B VDD}
        gap 32
        correlator.M90 {MR_P EN_RX_B VDD}
        slot {MG_P}
        correlator.M97 {VCM IDLE_B MG_P}
        correlator.M95 {CORR_P ZERO_B MG_P}
        correlator.M99 {CORR_P IDLE_B VCM}
        correlator.M101 {CORR_P RESET_B VCM}
    }
    memory_mims {
        correlator.C16 {CORR_N VSS}
        correlator.C15 {MG_N VSS}
        gap 34
        correlator.C14 {MG_P VSS}
    }
    logic_n {
        correlator.M1 {EN_RX_B EN_RX VSS}
        correlator.M3 {EN_LNA_B EN_LNA VSS}
        correlator.M5 {QUIET EN_LNA VSS}
        correlator.M6 {QUIET INT VSS}
        correlator.M7 {QUIET STB VSS}
        correlator.M11 {ZERO_B EN_RX ZERO_B_S}
        correlator.M12 {ZERO_B_S QUIET VSS}
        correlator.M15 {ZERO ZERO_B VSS}
        correlator.M17 {INT_SLOW_B INT VSS}
        correlator.M19 {INT_LATE INT_SLOW_B VSS}
        correlator.M21 {RESET EN_LNA_B VSS}
        correlator.M22 {RESET STB VSS}
        correlator.M23 {RESET INT VSS}
        correlator.M24 {RESET INT_LATE VSS}
        correlator.M29 {IDLE EN_RX VSS}
        correlator.M30 {IDLE STB VSS}
        correlator.M33 {IDLE_B IDLE VSS}
        correlator.M35 {RESET_B RESET VSS}
        correlator.M37 {INT_B INT VSS}
        correlator.M39 {LINK STB LINK_S}
        correlator.M40 {LINK_S INT_B VSS}
        correlator.M43 {LINK_B LINK VSS}
    }
    logic_p {
        correlator.M2 {EN_RX_B EN_RX VDD}
        correlator.M4 {EN_LNA_B EN_LNA VDD}
        correlator.M8 {QUIET_P1 EN_LNA VDD}
        correlator.M9 {QUIET_P2 INT QUIET_P1}
        correlator.M10 {QUIET STB QUIET_P2}
        correlator.M13 {ZERO_B EN_RX VDD}
        correlator.M14 {ZERO_B QUIET VDD}
        correlator.M16 {ZERO ZERO_B VDD}
        correlator.M18 {INT_SLOW_B INT VDD}
        correlator.M20 {INT_LATE INT_SLOW_B VDD}
        correlator.M25 {RESET_P1 EN_LNA_B VDD}
        correlator.M26 {RESET_P2 STB RESET_P1}
        correlator.M27 {RESET_P3 INT RESET_P2}
        correlator.M28 {RESET INT_LATE RESET_P3}
        correlator.M31 {IDLE_P1 EN_RX VDD}
        correlator.M32 {IDLE STB IDLE_P1}
        correlator.M34 {IDLE_B IDLE VDD}
        correlator.M36 {RESET_B RESET VDD}
        correlator.M38 {INT_B INT VDD}
        correlator.M41 {LINK STB VDD}
        correlator.M42 {LINK INT_B VDD}
        correlator.M44 {LINK_B LINK VDD}
    }
    bias_n {
        correlator.M45 {VBN VBN VSS}
        correlator.M46 {VBP2 VBN VSS}
        correlator.M78 {VBP_T VBN VSS}
        correlator.M80 {VBP_T VBN VSS}
    }
    bias_p {
        correlator.M47 {VBP_D VBP VDD}
        correlator.M77 {VBP_T VBP1 VBP_TY}
        correlator.M76 {VBP_TY VBP_T VDD}
        correlator.M62 {PT VBP_T VDD}
    }
    bias_resistors {
        correlator.R1 {VBN VBN1}
        correlator.R2 {VBN1 VBN2}
        correlator.R3 {VBN2 IB_CORR}
        correlator.R7 {VBP2 VCP}
        correlator.R6 {VCP VBP1}
        correlator.R5 {VBP1 VBP}
        correlator.R4 {VBP VBP_D}
    }
    bias_mims {
        correlator.C1 {INT_SLOW_B VSS}
        correlator.C3 {IB_CORR VSS}
        correlator.C5 {VCP VSS}
        correlator.C2 {VBN VSS}
        correlator.C4 {VBP VDD}
    }
}

# Where each row starts (um)
set row_origin {
    lna 0 tank_mims 0 squarer_n 75.5 squarer_p 83.8 memory_n 96 memory_p 96
    memory_mims 100.5 logic_n 48 logic_p 48 bias_n 100 bias_p 100
    bias_resistors 80 bias_mims 50
}

# Ports in the schematic's order
set ports {RF_G TANK_P TANK_N CORR_P CORR_N EN_LNA EN_RX INT STB TRIM0 TRIM1 PD VB_LNA IB_CORR VCM VDD VSS}

# Pitches and margins (um)
set track_pitch 0.7
set track_width 0.4
set spine_pitch 0.8
set spine_width 0.4
set device_gap 0.35
set mim_gap 1.6
# between a run of NMOS and one of PMOS in a row
set group_gap 2.0
set channel_margin 1.0
# MIM bottom plates keep 1.34 um from other metal3 (capm.11)
set mim_margin 1.6
set power_width 2.0
set vdd_x -9.0
set vss_x -6.0
set left_edge -11.0
set pin_at [dict create]

# The squarer's coupling MIMs: their top plates (the squarer's gates) rise
# on metal4 into the free space above the tank's small MIMs, run across on
# metal3 at a level of their own and rise again to their gates' channel.
set rising_mims {
    correlator.C6 correlator.C7 correlator.C8 correlator.C9
    correlator.C10 correlator.C11 correlator.C12 correlator.C13
}
set mim_at [dict create]
set feed_y0 0.0
set feed_pitch 1.5

# ---------------------------------------------------------------- drawing

proc grid {v} {return [expr {round($v * 200.0) / 200.0}]}
proc um {v} {return "[grid $v]um"}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# A square centred on (x, y)
proc square {layer x y half {halfy ""}} {
    if {$halfy eq ""} {set halfy $half}
    rect $layer [expr {$x - $half}] [expr {$y - $halfy}] [expr {$x + $half}] [expr {$y + $halfy}]
}

proc via1 {x y} {
    square metal1 $x $y 0.13 0.165
    square metal2 $x $y 0.14 0.165
    square via1 $x $y 0.13
}
proc via2 {x y} {
    square metal2 $x $y 0.14 0.2
    square metal3 $x $y 0.2
    square via2 $x $y 0.14
}
proc via3 {x y} {
    square metal3 $x $y 0.2
    square metal4 $x $y 0.2
    square via3 $x $y 0.16
}

# Vertical and horizontal wires of a given width
proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}
proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# ---------------------------------------------------------------- devices

proc size_of {name} {
    global sizes
    set base $name
    set part 1.0
    if {[regexp {^(.*)\.([ab])$} $name -> stem letter] && [dict exists $sizes $stem]} {
        set base $stem
        set part 0.5
    }
    set s [dict get $sizes $base]
    if {$part < 1.0} {
        lassign $s type w l nf
        set s [list $type [expr {$w / 2.0}] $l [expr {$nf / 2}]]
    }
    return $s
}

proc generator {type} {
    return [dict get {
        n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt
        p sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt
        r035 sky130_fd_pr__res_high_po_0p35 r069 sky130_fd_pr__res_high_po_0p69
        r141 sky130_fd_pr__res_high_po_1p41 mim sky130_fd_pr__cap_mim_m3_1
    } $type]
}

set cell_count 0

# Draw one device in a cell of its own and place its origin at (x, y).
proc place {name gen params x y} {
    global cell_count
    incr cell_count
    set cell [string map {. _} "d${cell_count}_$name"]
    cellname create $cell
    pushstack $cell
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $params]
    popstack
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# MOS geometry relative to the device origin, from the generator's rules:
# the fingers' contact stripes, the gate contacts and the bounding box.
proc mos_geometry {type w l nf} {
    set pol [string index $type 0]
    set wf [expr {double($w) / $nf}]
    set alternate [expr {$nf > 1 && $l < 0.26}]
    if {$alternate} {
        set pitch 0.48
        set offset 0.0
        set bottom_margin [expr {$pol eq "n" ? 0.995 : 1.095}]
    } else {
        set pitch [expr {$l + 0.29}]
        set offset [expr {$pol eq "n" ? -0.155 : -0.18}]
        set bottom_margin [expr {$pol eq "n" ? 0.685 : 0.74}]
    }
    set top [expr {$offset + $wf / 2.0}]
    set bot [expr {$offset - $wf / 2.0}]
    set gap [expr {$pol eq "n" ? 0.16 : 0.205}]
    set half_width [expr {$nf * $pitch / 2.0 + 0.115 + ($pol eq "n" ? 0.665 : 0.72)}]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {($i - $nf / 2.0) * $pitch}]
    }
    set top_gates {}
    set bottom_gates {}
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {($k - ($nf - 1) / 2.0) * $pitch}]
        if {$alternate && $k % 2 == 0} {lappend bottom_gates $x} else {lappend top_gates $x}
    }
    set pad [expr {$l < 0.26 ? 0.145 : $l / 2.0 - 0.02}]
    set ring [expr {$pol eq "n" ? 0.095 : 0.15}]
    return [dict create wf $wf alternate $alternate top $top bot $bot gap $gap \
        half_width $half_width stripes $stripes top_gates $top_gates \
        bottom_gates $bottom_gates pad $pad \
        bottom [expr {$bot - $bottom_margin}] ring $ring \
        height [expr {($top - $bot) + $bottom_margin + ($pol eq "n" ? 0.995 : 1.1)}]]
}

# Resistor geometry: segments in series, both ends at the top.
proc res_geometry {type l segments} {
    set w [dict get {r035 0.35 r069 0.69 r141 1.41} $type]
    set ls [expr {double($l) / $segments}]
    set pitch [expr {$w + 0.48}]
    set half_width [expr {($segments - 1) * $pitch / 2.0 + $w / 2.0 + 0.775}]
    set xs {}
    for {set i 0} {$i < $segments} {incr i} {
        lappend xs [expr {($i - ($segments - 1) / 2.0) * $pitch}]
    }
    return [dict create w $w ls $ls xs $xs half_width $half_width \
        head [expr {$w / 2.0 - 0.05}] \
        bottom [expr {-($ls / 2.0 + 2.855)}] height [expr {$ls + 5.71}]]
}

proc mim_geometry {w l} {
    return [dict create half_width [expr {$w / 2.0 + 0.93}] \
        bottom [expr {-$l / 2.0 - 0.2}] height [expr {$l + 0.4}] \
        top_x [expr {$w / 2.0 - 1.33}] top_y [expr {-$l / 2.0 + 0.195}] \
        bottom_x [expr {$w / 2.0 + 0.67}] bottom_y [expr {-$l / 2.0 + 0.14}]]
}

# Connections met while drawing: channel -> net -> list of {x layer}
set taps [dict create]
proc tap {channel net x layer y} {
    global taps
    set item [list $x $layer $y]
    if {[dict exists $taps $channel $net]} {
        dict set taps $channel $net [linsert [dict get $taps $channel $net] end $item]
    } else {
        dict set taps $channel $net [list $item]
    }
}

# Spine slots met while drawing: net -> x
set slots [dict create]

# Row entries that are no device: a gap of a given width, or a slot where
# the listed nets' metal4 spines pass through the row.
proc spacer {name value x} {
    global slots spine_pitch
    if {$name eq "gap"} {return [expr {$x + $value}]}
    set x [expr {$x + 1.0}]
    foreach net $value {
        dict set slots $net $x
        set x [expr {$x + $spine_pitch}]
    }
    return [expr {$x - $spine_pitch + 1.0}]
}

# One MOS device with its left edge at x and its box's bottom at y0;
# returns its right edge and top.
proc mos_device {name nets channel x y0} {
    global device_gap
    lassign [size_of $name] type w l nf
    set g [mos_geometry $type $w $l $nf]
    set hw [dict get $g half_width]
    set cx [expr {$x + $hw}]
    set cy [expr {$y0 - [dict get $g bottom]}]
    place $name [generator $type] [list w [dict get $g wf] l $l nf $nf \
        topc 1 botc [dict get $g alternate] viagb 100] $cx $cy
    lassign $nets drain gate source
    # source and drain stripes
    set i 0
    foreach sx [dict get $g stripes] {
        set net [expr {$i % 2 == 0 ? $source : $drain}]
        set xs [expr {$cx + $sx}]
        set ys [expr {$cy + [dict get $g top] - 0.165}]
        via1 $xs $ys
        tap $channel $net $xs metal2 $ys
        incr i
    }
    # gate contacts joined on metal1, taken out on the right
    set xg [expr {$cx + $hw + $device_gap}]
    set pad [dict get $g pad]
    set ytop [expr {$cy + [dict get $g top] + [dict get $g gap] + 0.115}]
    set first [lindex [dict get $g top_gates] 0]
    hwire metal1 $ytop [expr {$cx + $first - $pad}] $xg 0.23
    via1 $xg $ytop
    if {[dict get $g alternate]} {
        set ybot [expr {$cy + [dict get $g bot] - [dict get $g gap] - 0.115}]
        set first [lindex [dict get $g bottom_gates] 0]
        hwire metal1 $ybot [expr {$cx + $first - $pad}] $xg 0.23
        via1 $xg $ybot
        vwire metal2 $xg $ybot $ytop 0.28
    }
    tap $channel $gate $xg metal2 $ytop
    return [list [expr {$xg + $device_gap}] [expr {$y0 + [dict get $g height]}]]
}

# One resistor: segments in series, both ends rise from the top.
proc res_device {name nets channel x y0} {
    global device_gap
    lassign [size_of $name] type l segments
    set g [res_geometry $type $l $segments]
    set hw [dict get $g half_width]
    set cx [expr {$x + $hw}]
    set cy [expr {$y0 - [dict get $g bottom]}]
    set ls [dict get $g ls]
    place $name [generator $type] [list w [dict get $g w] l $ls nx $segments viagb 100] $cx $cy
    set xs [dict get $g xs]
    set head [dict get $g head]
    set yt [expr {$cy + $ls / 2.0 + 1.775}]
    set yb [expr {$cy - $ls / 2.0 - 1.775}]
    # series links: bottom between 0-1, 2-3, ...; top between 1-2, 3-4, ...
    for {set i 0} {$i < $segments - 1} {incr i} {
        set xa [expr {$cx + [lindex $xs $i] - $head}]
        set xb [expr {$cx + [lindex $xs [expr {$i + 1}]] + $head}]
        set y [expr {$i % 2 == 0 ? $yb : $yt}]
        hwire metal1 $y $xa $xb 0.55
    }
    lassign $nets a b
    set xa [expr {$cx + [lindex $xs 0]}]
    set xb [expr {$cx + [lindex $xs end]}]
    via1 $xa $yt
    via1 $xb $yt
    tap $channel $a $xa metal2 $yt
    tap $channel $b $xb metal2 $yt
    return [list [expr {$cx + $hw + $device_gap}] [expr {$y0 + [dict get $g height]}]]
}

proc polarity {name} {
    set type [lindex [size_of $name] 0]
    return [expr {[string index $type 0] eq "p" ? "p" : "n"}]
}

# A row of MOS devices and resistors; terminals rise to the channel above.
# Like devices in a run share a guard-ring rail on metal1 (VSS for NMOS and
# resistors, VDD in an n-well for PMOS) that rises to its power track at the
# run's left end.
proc device_row {row channel x0 y0} {
    global group_gap
    set x $x0
    set top_y $y0
    set pol ""
    set groups {}
    foreach {name nets} $row {
        if {$name in {gap slot}} {
            set x [spacer $name $nets $x]
            continue
        }
        if {[polarity $name] ne $pol} {
            if {$pol ne ""} {
                lappend groups [list $pol $start $x]
                set x [expr {$x + $group_gap}]
            }
            set pol [polarity $name]
            set start $x
        }
        puts "rx_core: $name at x = [grid $x]"
        if {[string match r* [lindex [size_of $name] 0]]} {
            lassign [res_device $name $nets $channel $x $y0] x top
        } else {
            lassign [mos_device $name $nets $channel $x $y0] x top
        }
        set top_y [expr {max($top_y, $top)}]
    }
    lappend groups [list $pol $start $x]
    foreach group $groups {
        lassign $group pol x1 x2
        set net [expr {$pol eq "p" ? "VDD" : "VSS"}]
        set ry [expr {$y0 + ($pol eq "p" ? 0.265 : 0.21)}]
        hwire metal1 $ry [expr {$x1 - 1.0}] $x2 0.23
        via1 [expr {$x1 - 0.7}] $ry
        tap $channel $net [expr {$x1 - 0.7}] metal2 $ry
        if {$pol eq "p"} {rect nwell [expr {$x1 - 0.2}] $y0 $x2 $top_y}
    }
    return [list $x $top_y]
}

# A row of MIMs; both plates drop on metal4 to the channel below.
proc mim_row {row channel x0 y0} {
    global mim_gap rising_mims mim_at
    set x $x0
    set top_y $y0
    foreach {name nets} $row {
        if {$name in {gap slot}} {
            set x [spacer $name $nets $x]
            continue
        }
        lassign [size_of $name] type w l
        set g [mim_geometry $w $l]
        set hw [dict get $g half_width]
        set cx [expr {$x + $hw}]
        set cy [expr {$y0 - [dict get $g bottom]}]
        place $name [generator mim] [list w $w l $l] $cx $cy
        lassign $nets top bottom
        set xt [expr {$cx + [dict get $g top_x]}]
        set xb [expr {$cx + [dict get $g bottom_x]}]
        if {$name in $rising_mims} {
            dict set mim_at $name [list $cx $cy $w $l $top]
        } else {
            tap $channel $top $xt metal4 [expr {$cy + [dict get $g top_y] + 0.5}]
        }
        tap $channel $bottom $xb metal4 [expr {$cy + [dict get $g bottom_y] + 0.5}]
        set x [expr {$cx + $hw + $mim_gap}]
        set top_y [expr {max($top_y, $y0 + [dict get $g height])}]
    }
    return [list $x $top_y m]
}

# ---------------------------------------------------------------- rx_core

puts "rx_core: drawing devices"
cellname create rx_core
load rx_core
snap internal

# Channel k lies above row k; a MIM row drops into the channel below it.
proc row_kind {row_name} {
    if {[string match *mims* $row_name]} {return mim}
    return devices
}
set row_names {}
foreach {row_name row} $rows {lappend row_names $row_name}
set track_nets [dict create]
set k 0
foreach {row_name row} $rows {
    set ch [expr {[row_kind $row_name] eq "mim" ? $k - 1 : $k}]
    foreach {name nets} $row {
        if {$name in {gap slot}} continue
        if {[row_kind $row_name] ne "mim"} {
            lappend nets [expr {[polarity $name] eq "p" ? "VDD" : "VSS"}]
        } elseif {$name in $rising_mims} {
            set nets [lrange $nets 1 end]
        }
        foreach net [lsort -unique $nets] {
            if {![dict exists $track_nets $ch] || [lsearch -exact [dict get $track_nets $ch] $net] < 0} {
                dict lappend track_nets $ch $net
            }
        }
    }
    incr k
}

# Tracks that lead their channel, bottom up; the rest follow in the order
# met. The tank's lie lowest, so that its pins drop to the bottom edge
# without meeting a MIM's drop. A dash leaves a track empty: the LNA's
# input keeps its neighbours at a distance.
set track_order {
    lna {TANK_P TANK_N - l_GATE - VSS}
    squarer_n {NS1A - NS2A - NS2B - NS1B - NA - NB - NTAIL - GNP_P - GNP_N - GNQ_P - GNQ_N -}
    squarer_p {PS1 - PS2 - PA - PB - PTAIL - GPP_P - GPP_N - GPQ_P - GPQ_N -}
    memory_n {- MG_N - MG_P - VBP_T -}
    memory_p {- MG_N - MG_P -}
    bias_n {VBN - VBP_T -}
    bias_p {VBP_T - PT -}
}
dict for {ch nets} $track_nets {
    set first {}
    set row_name [lindex $row_names $ch]
    set lead [expr {[dict exists $track_order $row_name] ? [dict get $track_order $row_name] : {TANK_P TANK_N}}]
    foreach net $lead {
        if {$net in $nets || $net eq "-"} {lappend first $net}
    }
    set rest {}
    foreach net $nets {
        if {$net ni $first} {lappend rest $net}
    }
    dict set track_nets $ch [concat $first $rest]
}

# Rows and channels, bottom to top
set y 0.0
set k 0
set mim_boxes {}
set track_y [dict create]
set row_right 0.0
set upper_right 0.0
foreach {row_name row} $rows {
    set x0 [dict get $row_origin $row_name]
    if {[row_kind $row_name] eq "mim"} {
        lassign [mim_row $row [expr {$k - 1}] $x0 $y] right top pol
        lappend mim_boxes [list $x0 $y $right $top]
    } else {
        lassign [device_row $row $k $x0 $y] right top
    }
    puts "rx_core: row $row_name from x = [grid $x0] to [grid $right], y = [grid $y] to [grid $top] um"
    set row_right [expr {max($row_right, $right)}]
    if {$k > [lsearch $row_names tank_mims]} {set upper_right [expr {max($upper_right, $right)}]}
    set next [lindex $row_names [expr {$k + 1}]]
    set margin [expr {[row_kind $row_name] eq "mim" ? $mim_margin : $channel_margin}]
    set y [expr {$top + $margin}]
    if {[dict exists $track_nets $k]} {
        foreach net [dict get $track_nets $k] {
            dict set track_y $k $net [expr {$y + $track_width / 2.0}]
            set y [expr {$y + $track_pitch}]
        }
        set y [expr {$y + ([row_kind $next] eq "mim" ? $mim_margin : $channel_margin)}]
    }
    incr k
}
set top_edge [expr {$y + 1.0}]
set bottom_edge -1.0

# ---------------------------------------------------------------- gate feeds

puts "rx_core: gate feeds"
set feed_level 0
set feeds {}
dict for {name at} $mim_at {
    lassign $at cx cy w l net
    set ch -1
    dict for {c nets} $track_nets {
        if {$net in $nets} {set ch $c}
    }
    if {$ch < 0} {error "rx_core: gate $net of $name meets no channel"}
    set xs {}
    foreach t [dict get $taps $ch $net] {lappend xs [lindex $t 0]}
    set xg [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    # rise from the plate's edge nearest the gates
    # (the generator centres the plate 0.73 um left of the cell's middle)
    set xp [expr {$cx - 0.73}]
    set xr [expr {$xp < $xg ? $xp + $w / 2.0 - 0.6 : $xp - $w / 2.0 + 0.6}]
    # clear of the plates by the MIM spacing (capm.11)
    set feed_y0 [expr {max($feed_y0, $cy + $l / 2.0 + 0.2 + 1.6)}]
    lappend feeds [list $net $ch $cy $l $xr $xg]
}
# Metal4 verticals of different nets keep apart: the rises at the MIMs and
# the drops into the channels, which move aside until they are clear.
set taken {}
foreach f $feeds {lappend taken [list [lindex $f 0] [lindex $f 4]]}
foreach {slot_net slot_x} $slots {lappend taken [list $slot_net $slot_x]}
set placed {}
foreach f $feeds {
    lassign $f net ch cy l xr xg
    set step 0.8
    set tries 0
    while {1} {
        set clear 1
        foreach t $taken {
            lassign $t other ox
            if {$other ne $net && abs($ox - $xg) < $step} {set clear 0}
        }
        if {$clear} break
        set xg [expr {$xg + ($tries % 2 == 0 ? 1 : -1) * ($tries + 1) * 0.4}]
        incr tries
    }
    lappend taken [list $net $xg]
    set yf [expr {$feed_y0 + $feed_level * $feed_pitch}]
    incr feed_level
    vwire metal4 $xr [expr {$cy + $l / 2.0 - 0.6}] $yf 0.4
    via3 $xr $yf
    hwire metal3 $yf [expr {min($xr, $xg) - 0.2}] [expr {max($xr, $xg) + 0.2}] 0.4
    via3 $xg $yf
    tap $ch $net $xg metal4 $yf
    puts "rx_core: gate $net rises at x = [grid $xr], runs at y = [grid $yf] and drops at x = [grid $xg]"
}

# ---------------------------------------------------------------- wiring

puts "rx_core: wiring"
# Spines: in their slots, or else right of the rows above the tank's MIMs
# in the order listed; the common-mode loop's VBP_T and PT sit between
# quiet bias nets, away from the enables
set spines {
    VBN VBP_T VCP VBP1 VCM VBP2 IB_CORR PT VBP VBP_D EN_RX_B EN_RX
    LINK LINK_B RESET RESET_B IDLE IDLE_B ZERO ZERO_B MG_P MG_N MR_P MR_N
    EN_LNA_B QUIET INT STB INT_SLOW_B INT_LATE INT_B VBN1 VBN2
}
# Left of the rows
set left_spines {}
set spine_x $slots
set x -1.0
foreach net $left_spines {
    dict set spine_x $net $x
    set x [expr {$x - $spine_pitch}]
}
set x [expr {$upper_right + 2.0}]
foreach net $spines {
    if {[dict exists $spine_x $net]} continue
    # step over the slots' spines
    while {[dict size [dict filter $slots script {n sx} {expr {abs($sx - $x) < $spine_pitch}}]] > 0} {
        set x [expr {$x + $spine_pitch}]
    }
    dict set spine_x $net $x
    set x [expr {$x + $spine_pitch}]
}
set right_edge [expr {max($x, $row_right) + 1.0}]
set power_x [dict create VDD $vdd_x VSS $vss_x]

set net_channels [dict create]
dict for {ch nets} $track_nets {
    foreach net $nets {if {$net ne "-"} {dict lappend net_channels $net $ch}}
}
set missing {}
dict for {net chs} $net_channels {
    if {[llength $chs] > 1 && ![dict exists $spine_x $net] && ![dict exists $power_x $net]} {
        lappend missing $net
    }
}
if {[llength $missing] > 0} {
    error "rx_core: nets in more than one channel without a spine: $missing"
}

set spine_span [dict create]
dict for {ch nets} $track_nets {
    foreach net $nets {
        if {$net eq "-"} continue
        set ty [dict get $track_y $ch $net]
        set xs {}
        foreach t [dict get $taps $ch $net] {
            lassign $t tx layer y0
            if {$layer eq "metal2"} {
                vwire metal2 $tx $y0 $ty 0.28
                via2 $tx $ty
            } else {
                vwire metal4 $tx $y0 $ty 0.4
                via3 $tx $ty
            }
            lappend xs $tx
        }
        if {[dict exists $spine_x $net] && [llength [dict get $net_channels $net]] > 1} {
            set sx [dict get $spine_x $net]
            via3 $sx $ty
            lappend xs $sx
            dict lappend spine_span $net $ty
        } elseif {[dict exists $power_x $net]} {
            set sx [dict get $power_x $net]
            via3 $sx $ty
            lappend xs $sx
        } elseif {$net eq "RF_G"} {
            lappend xs $left_edge
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        # at least the metal3 minimum area
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $x1 + 0.8)}]
        hwire metal3 $ty $x1 $x2 $track_width
    }
}

# Spines must not cross a MIM
dict for {net ys} $spine_span {
    puts "rx_core: spine $net at x = [grid [dict get $spine_x $net]]"
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    set sx [dict get $spine_x $net]
    foreach b $mim_boxes {
        lassign $b bx1 by1 bx2 by2
        if {$sx > $bx1 - 1.0 && $sx < $bx2 + 1.0 && $y2 > $by1 && $y1 < $by2 && ![dict exists $slots $net]} {
            error "rx_core: spine $net crosses a MIM row"
        }
    }
    vwire metal4 $sx $y1 $y2 $spine_width
}

# The tank's pins: metal4 from its tracks down to the bottom edge
foreach net {TANK_P TANK_N} {
    set ch [lindex [dict get $net_channels $net] 0]
    set ty [dict get $track_y $ch $net]
    set tx [lindex [lindex [dict get $taps $ch $net] end] 0]
    set px [expr {$tx + ($net eq "TANK_P" ? -1.5 : 1.5)}]
    via3 $px $ty
    hwire metal3 $ty [expr {min($px, $tx)}] [expr {max($px, $tx)}] $track_width
    vwire metal4 $px $bottom_edge $ty 0.6
    dict set pin_at $net [list $px [expr {$bottom_edge + 0.3}]]
}

# Power: metal4 spines at the left
foreach net {VDD VSS} {
    set px [dict get $power_x $net]
    vwire metal4 $px $bottom_edge $top_edge $power_width
}

# ---------------------------------------------------------------- ports

puts "rx_core: labels"
set index 0
foreach net $ports {
    incr index
    if {[dict exists $power_x $net]} {
        set px [dict get $power_x $net]
        set lx $px
        set ly [expr {$top_edge - 0.5}]
        set layer metal4
    } elseif {[dict exists $pin_at $net]} {
        lassign [dict get $pin_at $net] lx ly
        set layer metal4
    } elseif {[dict exists $spine_span $net]} {
        set lx [dict get $spine_x $net]
        set ly [expr {[tcl::mathfunc::max {*}[dict get $spine_span $net]]}]
        set layer metal4
    } else {
        set ch [lindex [dict get $net_channels $net] 0]
        set ly [dict get $track_y $ch $net]
        set lx [lindex [lindex [dict get $taps $ch $net] 0] 0]
        if {$net eq "RF_G"} {set lx [expr {$left_edge + 0.2}]}
        set layer metal3
    }
    box [um [expr {$lx - 0.1}]] [um [expr {$ly - 0.1}]] [um [expr {$lx + 0.1}]] [um [expr {$ly + 0.1}]]
    label $net c $layer
    port make $index
}

# Outline and output
select top cell
puts "rx_core: bounding box [grid $left_edge] [grid $bottom_edge] [grid $right_edge] [grid $top_edge] um, \
[expr {round(($right_edge - $left_edge) * ($top_edge - $bottom_edge))}] um2"
puts "rx_core: $cell_count devices drawn"
file mkdir build/layout
gds write build/layout/rx_core.gds
puts "rx_core: wrote build/layout/rx_core.gds"
quit -noprompt
