# Stand-ins for the model's outputs

Typed-in values, not model output. `make datasheet` draws the model's two curves from these files
into build/datasheet, marked STAND-IN, until the model bench has run; they never go into doc/.
