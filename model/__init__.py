#------------------------------------------------------------------------------
# __init__.py  -  the Verilog-A model's fit and bench, as a package
#------------------------------------------------------------------------------
"""model.fit (the fit), model.decks (the bench's decks), model.bench (the command bench)."""
