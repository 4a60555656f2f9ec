# Three-port active balun core of the reference dissertation's section 3.4, as printed there
# (Millimeter-Wave Receiver and Package Design Close to the Device Activity Limits). Ports are the
# input, then the two outputs. Y is in siemens; the correlation matrix is normalized to 4kT, so it
# is in siemens as well. Every entry is printed to four decimals.
y = [
  ["0.0144+0.0173j", "-0.0002-0.0027j", "-0.0012-0.0032j"],
  ["0.0118-0.0043j", "0.0014+0.0060j", "0"],
  ["-0.0132-0.0016j", "0", "0.0014+0.0060j"],
]
correlation = [
  ["0.0106", "-0.0003+0.0010j", "-0.0094-0.0010j"],
  ["-0.0003-0.0010j", "0.0097", "0"],
  ["-0.0094+0.0010j", "0", "0.0097"],
]
characteristic = [
  ["-0.8017+0.0887j", "-0.8490-0.0971j", "0.8490+0.0971j"],
  ["3.4938-0.0987j", "-3.3895-0.0929j", "-3.6183+0.0929j"],
  ["2.7123+0.1871j", "-4.4671-0.0042j", "-2.5406+0.0041j"],
]
eigenvalues = [-7.01, -0.29, 0.566]
