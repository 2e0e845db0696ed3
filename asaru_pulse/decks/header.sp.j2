.lib {{ models }} {{ corner.process }}
.temp {{ corner.temp }}
.option gmin={{ gmin }} seed=1
