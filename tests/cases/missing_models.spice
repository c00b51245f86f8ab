* Header for the model bench's tests whose model file is missing
.include /nonexistent/models.spice
.param vdd=1.8 vrefp=1.3 vrefn=0.4 vmid=0.85
