"""CAUDA behavioural model"""
