* ------------------------------------------------------------------------------
* arm.spice   Series and shunt device with an inner net
* ------------------------------------------------------------------------------
.subckt arm TXI ANTI GS GSH VSS
XM_A  TXI  GS   ANTI  VSS  sg13_hv_nmos  w=8u l=0.45u ng=4
XM_B  mid  GSH  TXI   VSS  sg13_hv_nmos  w=4u l=0.45u ng=2
XR1   mid  VSS  VSS   rhigh  w=1u l=3u         $ to the substrate
.ends arm
