* vibtrim: top level
.subckt vibtrim RFIN SRC DRN OUT DETP DETN B3 B2 B1 B0 IREF DETEN BYP VDD VSS
XCORE RFIN SRC DRN B3 B2 B1 B0 IREF VBN VDD VSS vibtrim_core
XBYP DRN BYP VDD VSS vibtrim_bypass
XBUF DRN OUT VBN VDD VSS vibtrim_buffer
XDET OUT DETP DETN DETEN VDD VSS vibtrim_detector
.ends vibtrim
