# CMOS transistor of the reference dissertation's section 2.3, with the values of its Table 2.1
# (Millimeter-Wave Receiver and Package Design Close to the Device Activity Limits)
gamma = 2.0
gm = 25e-3
rg = 14.4
c_mu = 4e-15
c_pi = 8e-15
table_ft = 315e9
table_fmax = 378e9
