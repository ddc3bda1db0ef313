"""emblin measurement code: raw files, harmonics, picks, netlist walk and the testbenches' post steps."""
