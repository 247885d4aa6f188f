"""Measurements on the UHF RFID power front end's transient runs."""
