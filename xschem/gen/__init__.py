"""Generators that type out the clugain schematics in xschem/."""
