Outputs of the model's integrator and DAC decks (`benches/model/integrator.sp`
and `benches/model/dac.sp`) from a model bench run at tt on the schematics,
written by ngspice and kept unchanged as inputs of `tests/test_model.py`. They
are test inputs, not a record of the design; the bench makes them afresh at
every corner.
