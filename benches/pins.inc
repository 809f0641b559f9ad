* ============================================================================
* pins.inc
* Route of a static pin from the SAR's logic
* ============================================================================

* PD and SPEED come from the SAR's logic, so each edge takes 2 ns and reaches the pin
* through 1 kohm of driver into the route's capacitance. A source that steps a pin
* writes its edge with {pin_edge}.
.param pin_edge = 2n

.subckt sar_route DRV PIN VSS
R1      DRV  PIN  1k
Xw1     PIN  VSS  cparasitic c=50f
.ends sar_route
