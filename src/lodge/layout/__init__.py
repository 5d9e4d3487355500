"""Lab 7: the bootstrapped sampler laid out from a parameter file, built by Magic, checked and extracted.

geometry (rectangles in nm) <- sampler (the floorplan and devices) -> magic_writer (the Tcl script);
drc (Magic and KLayout decks), lvs (Magic extraction, netgen), pex (R+C extraction), checks (guard ring,
shield, area on the GDS; kl_checks.py runs inside KLayout), picture (PNG); flow ties them into a Report.
"""
