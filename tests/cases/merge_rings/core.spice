* ------------------------------------------------------------------------------
* core.spice   Two-device core for the ring merge tests
* ------------------------------------------------------------------------------
.include arm.spice

.subckt leota_core TX ANT G GSH VSS
xarm  tx  ant  g
+     gsh VSS  arm
.ends leota_core
