* Asks models_sections.spice for a section it does not have
.lib models_sections.spice fast
