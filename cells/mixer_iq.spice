.subckt mixer_iq RFP RFN LO2P LO2N IFIP IFIN IFQP IFQN LIN_EN LO_HOLD VDD VSS

* INPUT INDUCTOR
XLT RFP RFN VSS lt

* SIGNAL PATH
XGM RFP RFN DP DN IGM1 IGM2 VGA VAT VDD VSS gm
XQUADI DP DN PH0 PH180 XIP XIN VGQIA VGQIB VQCH VSS quad
XQUADQ DP DN PH90 PH270 XQP XQN VGQQA VGQQB VQCH VSS quad
XIFAMPI XIP XIN IFIP IFIN IBIF VDD VSS ifamp
XIFAMPQ XQP XQN IFQP IFQN IBIF2 VDD VSS ifamp

* LO PATH
XLODIV LO2P LO2N PH0 PH90 PH180 PH270 LO_HOLD VDD VSS lodiv

* BIAS
* The single mixer's phase nets VGQA and VGQB are not used here: the 25 % phases need the
* lower levels of iqbias.
XBIAS LIN_EN LO_HOLD IGM1 IGM2 VGA VAT VGQA VGQB VQCH IBIF PB NB VDD VSS bias
XIQBIAS PB VQCH LO_HOLD IBIF2 VGQIA VGQIB VGQQA VGQQB VDD VSS iqbias
XSTARTUP PB NB VDD VSS startup

* WIRE LOADS BETWEEN BLOCKS
C1 RFP VSS 30f   $ input routing to the inductor and pads
C2 RFN VSS 30f
C3 DP VSS 30f   $ gm to both quads
C4 DN VSS 30f
C5 PH0 VSS 30f   $ LO divider to the quads
C6 PH90 VSS 30f
C7 PH180 VSS 30f
C8 PH270 VSS 30f
C9 XIP VSS 20f   $ quads to IF amplifiers
C10 XIN VSS 20f
C11 XQP VSS 20f
C12 XQN VSS 20f
C13 IGM1 VSS 10f
C14 IGM2 VSS 10f
C15 VGA VSS 10f
C16 VAT VSS 10f
C17 VGQIA VSS 10f
C18 VGQIB VSS 10f
C19 VGQQA VSS 10f
C20 VGQQB VSS 10f
C21 VQCH VSS 20f   $ runs to both quads
C22 IBIF VSS 10f
C23 IBIF2 VSS 10f
C24 PB VSS 10f   $ bias to iqbias

.ends mixer_iq
