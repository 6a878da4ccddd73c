"""gastrel four-phase clock generator"""
