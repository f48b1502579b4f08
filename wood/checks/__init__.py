"""Layout checks run on the built GDS"""
