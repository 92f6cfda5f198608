from model.wrdata import WrdataError, read_wrdata
from model.taylor import taylor_fit, taylor_terms
from model.iip3 import iip3_amplitude, dbm, zero_crossings
