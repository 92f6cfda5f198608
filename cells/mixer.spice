.subckt mixer RFP RFN LOP LON IFP IFN LIN_EN LO_HOLD VDD VSS

* INPUT INDUCTOR
XLT RFP RFN VSS lt

* SIGNAL PATH
XGM RFP RFN DP DN IGM1 IGM2 VGA VAT VDD VSS gm
XQUAD DP DN LOA LOB XP XN VGQA VGQB VQCH VSS quad
XIFAMP XP XN IFP IFN IBIF VDD VSS ifamp

* LO PATH
XLOBUF LOP LON LOA LOB LO_HOLD VDD VSS lobuf

* BIAS
XBIAS LIN_EN LO_HOLD IGM1 IGM2 VGA VAT VGQA VGQB VQCH IBIF PB NB VDD VSS bias
XSTARTUP PB NB VDD VSS startup

* WIRE LOADS BETWEEN BLOCKS
C1 RFP VSS 30f   $ input routing to the inductor and pads
C2 RFN VSS 30f
C3 DP VSS 20f   $ gm to quad
C4 DN VSS 20f
C5 LOA VSS 30f   $ LO buffer to quad, the longest run
C6 LOB VSS 30f
C7 XP VSS 20f   $ quad to IF amplifier
C8 XN VSS 20f
C9 IGM1 VSS 10f
C15 IGM2 VSS 10f
C10 VGA VSS 10f
C16 VAT VSS 10f
C11 VGQA VSS 10f
C12 VGQB VSS 10f
C13 VQCH VSS 10f
C14 IBIF VSS 10f

.ends mixer
