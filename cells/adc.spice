* Top level: 10-bit cyclic ADC, two MDAC and sub-ADC pairs around one comparator and one ramp
.subckt adc INP INN VREFP VREFN VCOM CLK RST_N CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID VDD VSS

* references and bias
XBIAS VBP VBN VBPC VBNC VDD VSS bias
XLAD VREFP VREFN THP THN VSS ladder

* charge transfer
XCORE INP INN XP XN OUTP OUTN VREFP VREFN INSN XRST PRE PREN BST BSTN VDD VSS mdac_core
XMDA XP XN OUTP OUTN VREFP VCOM VREFN TXA TRA SMPAN DPA DPAN DMA DMAN DZAN VDD VSS mdac
XMDB XP XN OUTP OUTN VREFP VCOM VREFN TXB TRB SMPBN DPB DPBN DMB DMBN DZBN VDD VSS mdac
XCMP XP XN E2 VBP VBN DET VDD VSS cmp
XCTL DET START E1 E2 VDD VSS rampctl
XRMP OUTP OUTN E1 E2 VBP VBN VBPC VBNC VDD VSS ramp

* sub-ADCs, A decides for C1 in odd phases and B for C3 otherwise
XSDA OUTP OUTN THP THN CKA HIA LOA VDD VSS sadc
XSDB OUTP OUTN THP THN CKB HIB LOB VDD VSS sadc

* phase edges, digit freeze and switch drive
XDRV CLK RST_N PO PS HIA LOA HIB LOB CKA CKB FH FL XRST INSN TXA TXB TRA SMPAN TRB SMPBN
+ DPA DPAN DMA DMAN DZAN DPB DPBN DMB DMBN DZBN PRE PREN BST BSTN START DET VDD VSS swdrv

* sequencer and code correction
XSEQ CLK RST_N FH FL PO PS CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID seq
.ends adc
