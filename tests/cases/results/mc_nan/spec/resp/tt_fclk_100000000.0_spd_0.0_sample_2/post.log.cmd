cd . && python3 benches/post.py
