* UHF RFID power front end, top level
.subckt frontend RF1 RF2 VDD VSS EN POR_N IB

* pins
XPC1 RF1 VDD VSS pinclamp
XPC2 RF2 VDD VSS pinclamp

* rectifier and storage
XBR RF1 RF2 VDD VSS bridge

* supply protection
XRC VDD VSS railclamp
XLIM VDD VSS limiter

* bias and reset
XBIAS VDD VSS EN IB bias
XPOR VDD VSS EN POR_N por

.ends frontend
