.lib {{ models }} {{ corner.process }}{{ "_mm" if mismatch is defined and mismatch else "" }}
.temp {{ corner.temp }}
.option gmin={{ gmin }} seed=1
