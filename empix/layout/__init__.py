"""Layout generation for empix channels"""
