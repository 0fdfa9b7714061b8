* ------------------------------------------------------------------------------
* trim_pins.spice -- static trim codes through logic drivers
* ------------------------------------------------------------------------------

.subckt trim_pins PTAT3 PTAT2 PTAT1 PTAT0 TRIM2 TRIM1 TRIM0 VDIG VSS ptat=8 trim=4

* code bits
VS3 S3 VSS {vdig*floor(ptat/8)}
VS2 S2 VSS {vdig*(floor(ptat/4)-2*floor(ptat/8))}
VS1 S1 VSS {vdig*(floor(ptat/2)-2*floor(ptat/4))}
VS0 S0 VSS {vdig*(ptat-2*floor(ptat/2))}
VU2 U2 VSS {vdig*floor(trim/4)}
VU1 U1 VSS {vdig*(floor(trim/2)-2*floor(trim/4))}
VU0 U0 VSS {vdig*(trim-2*floor(trim/2))}

* drivers
XD3 S3 PTAT3 VDIG VSS logic_driver
XD2 S2 PTAT2 VDIG VSS logic_driver
XD1 S1 PTAT1 VDIG VSS logic_driver
XD0 S0 PTAT0 VDIG VSS logic_driver
XE2 U2 TRIM2 VDIG VSS logic_driver
XE1 U1 TRIM1 VDIG VSS logic_driver
XE0 U0 TRIM0 VDIG VSS logic_driver

.ends trim_pins
