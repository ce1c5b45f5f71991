"""CAUDA bench measurements"""
