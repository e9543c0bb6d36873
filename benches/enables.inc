* ------------------------------------------------------------------------------
* enables.inc   Supplies and enables held by kit buffers
* ------------------------------------------------------------------------------
* The including deck sets en_tx and en_rx to 0 or 1.
.include ../spice/leota.spice

vvddh    vddh    0  {vdd}
vvddl    vddl    0  {vddl}
vctl_tx  ctl_tx  0  {en_tx*vddl}
vctl_rx  ctl_rx  0  {en_rx*vddl}
xbuf_tx  en_tx  ctl_tx  vddl  0  sg13g2_buf_1
xbuf_rx  en_rx  ctl_rx  vddl  0  sg13g2_buf_1
