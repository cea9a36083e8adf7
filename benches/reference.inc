* Reference current into IREF, nominal
.param iref=190u
