* Macro under test with its supply, reference, trim code and RF ports
.include ../cells/giadu.sp
.include core.inc
