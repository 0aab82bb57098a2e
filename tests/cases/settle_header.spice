* header of the settling cases, without models
.option reltol=1e-6
