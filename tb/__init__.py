"""DEVIS logic testbench"""
