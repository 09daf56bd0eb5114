"""SASIR image-reject polyphase filter: tables, budget, measurements and model."""
