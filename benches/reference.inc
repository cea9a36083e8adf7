* Reference current into IREF, nominal
.param iref=1.65m
