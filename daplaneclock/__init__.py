"""daplaneclock measurement, bench and model code"""
