.. ==============================================================================
.. model_osdi_path.rst   model libraries named by a relative path
.. ==============================================================================

Model libraries named by a relative path
========================================

The first run of ``python3 -m hagladder.model build/model --ideal 20e6``
stopped with ngspice's "Error opening osdi lib build/model/lossy_int.osdi".
The deck named the compiled modules by the path as given, relative to the
directory of the call, while ngspice runs inside the run folder, where that
path leads nowhere. The runner now resolves the folder of the .osdi files
before it writes the deck, and tests/test_model.py runs the model from
relative folders.
